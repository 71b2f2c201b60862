Magelin signal-detect bench
* ------------------------------------------------------------------------------
* sd.sp  SignalDetect assert and release under PRBS7 data
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice
.include prbs7.inc

.param vdd=1.8
.param ipp=14u

* Levels under 9 uA judge release after 14 uA data, the others judge assert
* from no swing. Release starts from a preset filter unless full=1, which runs
* 14 uA for 0.83 us first and ends 17 pattern periods later than the preset
* run, at the same pattern phase.
.param release={ipp < 9u ? 1 : 0}
.param full=0
.param ipp_before=14u
.param tstop=0.3u
.param t_step=0.8272u
.param t_end={release * full > 0 ? tstop + 17 * 101.6n : tstop}

* The preset holds the filter 120 mV above its no-swing level, at or above the
* level that 14 uA leaves at every corner, and so resolves the comparator
* asserted. The control section replaces the start value after an operating
* point.
.param start=0
.param preset_step=0.12
.ic v(xcore.xsd.sig_avg)={start}
.csparam release={release}
.csparam full={full}
.csparam preset_step={preset_step}
.csparam t_end={t_end}
.csparam t_step={t_step}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* peak-to-peak current in uA, 14 uA before the step only in a full release run
vamp  amp   0 pwl(0 {(release * full > 0 ? ipp_before : ipp) * 1e6}
+                 {t_step} {(release * full > 0 ? ipp_before : ipp) * 1e6}
+                 {t_step + 1n} {ipp * 1e6})
bpd   vdd   iin i=1e-6*v(amp)*v(pat)
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

* ------------------------------------------------------------------------------
* Level and margin at the end of the run
* ------------------------------------------------------------------------------
.save v(vdd) v(sd_raw) v(xcore.xsd.sig_avg) v(xcore.xsd.ref_rect) v(xcore.l1p) v(xcore.l1n)

.control
op
let preset = release * (1 - full) * preset_step
let start = v(xcore.xsd.sig_avg) + preset
set no_swing = $&v(xcore.xsd.sig_avg)
alterparam start = $&start
reset
tran 20p $&t_end 0 50p

* the threshold in force is read before data arrives, or before the step
let t_last = time[length(time)-1]
let t_period = t_last - 101.6e-9
let t_ref = full * release * (t_step - 1e-9)
meas tran sd_end find v(sd_raw) at=$&t_last
meas tran filt_end find v(xcore.xsd.sig_avg) at=$&t_last
meas tran filt_max max v(xcore.xsd.sig_avg) from=$&t_period to=$&t_last
meas tran filt_min min v(xcore.xsd.sig_avg) from=$&t_period to=$&t_last
meas tran threshold find v(xcore.xsd.ref_rect) at=$&t_ref
meas tran ref_end find v(xcore.xsd.ref_rect) at=$&t_last
let limiter_out = v(xcore.l1p) - v(xcore.l1n)
meas tran l1_rms rms limiter_out from=$&t_period to=$&t_last
* margin_mv is positive on the side the run should end on
let level = sd_end / v(vdd)[0]
let margin_mv = 1000 * (1 - 2 * release) * (filt_end - threshold)
let ripple_mv = 1000 * (filt_max - filt_min)
let signal_mv = 1000 * (filt_end - $no_swing)
let threshold_mv = 1000 * (threshold - $no_swing)
let l1_rms_mv = 1000 * l1_rms
print level margin_mv ripple_mv signal_mv threshold_mv l1_rms_mv
.endc

.end
