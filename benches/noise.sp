Magelin noise bench
* ------------------------------------------------------------------------------
* noise.sp  Input-referred noise at full gain, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad, dark
* ------------------------------------------------------------------------------
ipd   vdd   iin dc 0 ac 1
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* referred from the far-end differential output to iin, 100 kHz to 1 GHz
.noise v(farp,farn) ipd dec 40 100k 1g

.control
run
setplot noise2
let in_rms_ua = inoise_total * 1e6
let out_rms_mv = onoise_total * 1e3
print in_rms_ua out_rms_mv
.endc

.end
