Magelin signal-detect bench
* ------------------------------------------------------------------------------
* sd.sp  SignalDetect level under PRBS7 data
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include prbs7.inc

.param vdd=1.8
.param ipp=14u

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* starts at the mean with no swing
bpd   vdd   iin i={ipp}*v(pat)
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

* ------------------------------------------------------------------------------
* Levels at the end of the run
* ------------------------------------------------------------------------------
.tran 20p 0.8u 0 50p
.save v(vdd) v(sd_raw) v(xcore.xsd.sig_avg) v(xcore.xsd.ref_rect)

.control
run
meas tran sd_end find v(sd_raw) at=0.8u
meas tran filt_end find v(xcore.xsd.sig_avg) at=0.8u
meas tran ref_end find v(xcore.xsd.ref_rect) at=0.8u
let level = sd_end / v(vdd)[0]
let margin_mv = 1000 * (filt_end - ref_end)
print level margin_mv
.endc

.end
