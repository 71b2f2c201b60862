Magelin eye bench
* ------------------------------------------------------------------------------
* eye.sp  PRBS7 eye at the far-end loads
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include prbs7.inc

.param vdd=1.8
.param ipp=14u
.param tstop={ipp > 100u ? 1.5u : 0.6u}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* the pattern rests at 0.5 before the data, so the run starts from the mean
bpd   vdd   iin i={ipp}*v(pat)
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
* Power over the eye window
* ------------------------------------------------------------------------------
bpw   pw    0 v=-v(vdd)*i(vdd)*1000

.tran 10p {tstop} 0 20p
.save v(farp) v(farn) v(pat) v(xcore.vagc) v(pw) v(vdd) v(outp) v(outn) v(xcore.vo) v(xcore.xs2d.vref)

* the power measure stays in .control, since a .meas card beside a .control
* run makes ngspice simulate twice
.control
run
let window_end = time[length(time)-1]
let window_begin = window_end - 203.2e-9
meas tran power_mw avg v(pw) from=$&window_begin to=$&window_end

* CML tail from the DC drop on both outputs, each a nominal 50 ohm on chip beside 50 ohm
* at the far end, and the converter reference against the mean of vo
let tail = (2 * v(vdd) - v(outp) - v(outn)) / 25 * 1000
meas tran cml_tail_ma avg tail from=$&window_begin to=$&window_end
let ref_error = (v(xcore.xs2d.vref) - v(xcore.vo)) * 1000
meas tran ref_offset_mv avg ref_error from=$&window_begin to=$&window_end
let vdiff = v(farp) - v(farn)
let vagc = v(xcore.vagc)
set wr_singlescale
set wr_vecnames
wrdata eye.dat vdiff vagc pat
.endc

.end
