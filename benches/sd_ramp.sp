Magelin signal-detect ramp bench
* ------------------------------------------------------------------------------
* sd_ramp.sp  SignalDetect assert and release levels
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include prbs7.inc

.param vdd=1.8
.param ipp_top=20u

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* peak-to-peak current in uA, up over 2 us, down over 1 us, then dark until the
* end, so that release always falls inside the run
vamp  amp   0 pwl(0 0 0.1u 0 2.1u {ipp_top*1e6} 3.1u 0)
bpd   vdd   iin i=1e-6*v(amp)*v(pat)
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

.tran 20p 3.6u 0 50p
.save v(vdd) v(sd_raw) v(amp) v(xcore.xsd.sig_avg) v(xcore.xsd.ref_rect)

.control
run
let half = v(vdd)[0] / 2
meas tran t_assert when v(sd_raw)=half rise=1
meas tran t_release when v(sd_raw)=half fall=1
meas tran assert_ua find v(amp) at=t_assert
meas tran release_ua find v(amp) at=t_release
print assert_ua release_ua

* filter and replica levels against the ramp, for the datasheet's curve
let sig_avg = v(xcore.xsd.sig_avg)
let ref_rect = v(xcore.xsd.ref_rect)
let sd_raw = v(sd_raw)
let amp = v(amp)
set wr_singlescale
set wr_vecnames
wrdata sd_ramp.dat amp sd_raw sig_avg ref_rect
.endc

.end
