Magelin acquisition bench
* ------------------------------------------------------------------------------
* acq.sp  Strong light at a dark, running receiver
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include prbs7.inc

.param vdd=1.8
.param ipp=1.6m
.param light=10n

* eye.py judges the last two PRBS7 periods (203.2 ns) and stops half a UI
* before the end, so a run of 2.22 us starts its window 2.0 us after the light
.param tstop=2.22u

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* dark until the first bit, then PRBS7 with its first edge
vlit  lit   0 pwl(0 0 {light} 0 {light+50p} 1)
bpd   vdd   iin i={ipp}*v(pat)*v(lit)
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f

* ------------------------------------------------------------------------------
* Pads, lines and far-end loads
* ------------------------------------------------------------------------------
.include far_end.inc

* ------------------------------------------------------------------------------
* Input excursion, gain control and eye table
* ------------------------------------------------------------------------------
.tran 10p {tstop} 0 20p
.save v(farp) v(farn) v(pat) v(iin) v(vdd) v(xcore.vagc)

.control
run

let above = vecmax(v(iin) - v(vdd))
let below = vecmax(-v(iin))
let excess = (above + below + abs(above - below)) / 2
let iin_excess_mv = (excess + abs(excess)) / 2 * 1e3
let iin_max_v = vecmax(v(iin))
let iin_min_v = vecmin(v(iin))
print iin_excess_mv iin_max_v iin_min_v

let t_0u5 = 0.5u + 10n
let t_1u = 1u + 10n
let t_2u = 2u + 10n
meas tran vagc_0u5 find v(xcore.vagc) at=$&t_0u5
meas tran vagc_1u find v(xcore.vagc) at=$&t_1u
meas tran vagc_2u find v(xcore.vagc) at=$&t_2u

let vdiff = v(farp) - v(farn)
let vagc = v(xcore.vagc)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff vagc pat
.endc

.end
