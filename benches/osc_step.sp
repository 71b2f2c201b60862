Magelin offset-loop step bench
* ------------------------------------------------------------------------------
* osc_step.sp  Offset-loop recovery from a 20 mV step, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice

.param vdd=1.8
.param osp0=0
.param osn0=0

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad, dark
* ------------------------------------------------------------------------------
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver and loads
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f
.include far_end.inc

* ------------------------------------------------------------------------------
* Step
* ------------------------------------------------------------------------------
* the filter capacitors start 10 mV each side from their settled values
.ic v(xcore.osp)={osp0+0.01} v(xcore.osn)={osn0-0.01}
.tran 2n 6u
.save v(xcore.osp) v(xcore.osn)

.control
op
let settled_p = v(xcore.osp)
let settled_n = v(xcore.osn)
alterparam osp0 = $&settled_p
alterparam osn0 = $&settled_n
reset
run
let offset = v(xcore.osp) - v(xcore.osn)
meas tran final_v avg offset from=5.5u to=6u
meas tran start_v find offset at=0
let excess = (offset - final_v) / (start_v - final_v)
meas tran least_share min excess from=0 to=6u
let overshoot_pct = 100 * abs(least_share) * (least_share lt 0)
let step_mv = 1000 * (start_v - final_v)
let share_63 = 0.368
meas tran tau_s when excess=share_63 fall=1
let tau_us = tau_s * 1e6
let corner_khz = 1e-3 / (2 * 3.14159 * tau_us * 1e-6)
print overshoot_pct step_mv tau_us corner_khz
.endc

.end
