Magelin start-up bench
* ------------------------------------------------------------------------------
* startup.sp  Bias start-up on the supply ramp, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice

.param vdd=1.8
.param ramp=1u
.param tstop=3u
.param window=200n
.csparam ramp={ramp}
.csparam window={window}

* ------------------------------------------------------------------------------
* Supply ramp and controls
* ------------------------------------------------------------------------------
vdd   vdd   0 pwl(0 0 {ramp} {vdd})
vfast fast  0 0

* ------------------------------------------------------------------------------
* Photodiode and pad, dark
* ------------------------------------------------------------------------------
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
* en is tied to the ramping supply
xcore iin outp outn vdd fast sd_raw vdd 0 rx_core
csd   sd_raw 0 5f

* ------------------------------------------------------------------------------
* Pads, lines and far-end loads
* ------------------------------------------------------------------------------
.include far_end.inc

* ------------------------------------------------------------------------------
* Reference settling and supply current
* ------------------------------------------------------------------------------
.tran 0.1n {tstop} 0 2n
.save i(vdd) v(xcore.xbias.nrs)

.control
run
linearize
let step = time[1] - time[0]
let points = length(time)
let tail = floor(window / step + 0.5)

* The constant-gm current is read as the drop across Rs (xcore.xbias.nrs),
* which carries it once the start-up leg has let go.
let reference = v(xcore.xbias.nrs)
let reference_sum = integ(reference)
let reference_final = (reference_sum[points - 1] - reference_sum[points - 1 - tail]) / (tail * step)
let reference_out = abs(reference - reference_final) gt 0.05 * abs(reference_final)
let reference_late = time gt ramp
let settle_us = vecmax(reference_out * reference_late * abs(time - ramp)) * 1e6

let charge = integ(-i(vdd))
let idd_ma = (charge[points - 1] - charge[points - 1 - tail]) / (tail * step) * 1e3

print settle_us
print idd_ma
.endc

.end
