Magelin gain-control detector threshold bench
* ------------------------------------------------------------------------------
* agc_dc.sp  Detector trip level against its replica threshold
* ------------------------------------------------------------------------------

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, bias and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
ibt   vdd   ib  50u
isw   vdd   isw 100u

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
* vagc held at mid supply, so the source's current is the pump's net current
vvo   vo    0   {vdd-0.3}
vagc  vagc  0   {vdd/2}
xdut  vo vagc en ib isw vdd 0 agcdet

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* vo swept down through the threshold. The net current into vagc turns from
* the 1 uA discharge to the pump's 10 uA; the pair is balanced where it reaches
* 4 uA, half the tail less the discharge.
.dc vvo 1.98 0.6 -1m

.control
run
let inet = i(vagc)
meas dc trip_v when inet=0 cross=1
meas dc balance_v when inet=4u cross=1
meas dc rvo_v find v(xdut.rvo) at=1.2
let trip_mv = (trip_v - rvo_v) * 1000
let balance_mv = (balance_v - rvo_v) * 1000
print trip_mv balance_mv
.endc

.end
