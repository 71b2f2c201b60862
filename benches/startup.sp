Magelin start-up bench
* ------------------------------------------------------------------------------
* startup.sp  Bias start-up on fast and slow supply ramps, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_core.spice

.param vdd=1.8
.param vmin=1.62
.param ramp=1u
.param window=200n
.csparam vmin={vmin}
.csparam window={window}

* ------------------------------------------------------------------------------
* Supply ramp and controls
* ------------------------------------------------------------------------------
* the dc value serves the operating point that gives the expected references
vdd   vdd   0 dc {vdd} pwl(0 0 {ramp} {vdd})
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

.save i(vdd) v(vdd) v(xcore.xbias.nrs)

* ------------------------------------------------------------------------------
* Expected references, then a 1 us and a 100 us ramp
* ------------------------------------------------------------------------------
* The constant-gm reference, read across Rs, must lie within 5% of its
* operating points over the supply range from the moment VDD reaches the
* bottom of that range, and within 5% of its end value once the ramp is over.
* A dead reference holds its end value and fails only the first band.
.control
op
let vdd_op = v(vdd)
let gm_full = v(xcore.xbias.nrs)
set vdd_full = "$&vdd_op"
set gm_full = "$&gm_full"
set vmin_value = "$&vmin"
alterparam vdd = $vmin_value
reset
op
let gm_low = v(xcore.xbias.nrs)
set gm_low = "$&gm_low"
alterparam vdd = $vdd_full
let gm_full_mv = $gm_full * 1e3
let gm_low_mv = $gm_low * 1e3
print gm_full_mv gm_low_mv

set ramp_list = ( 1u 100u )
set stop_list = ( 4u 102u )
set step_list = ( 1n 50n )
set result_list = ( settle_fast_us settle_slow_us )
set index = 1
repeat 2
  alterparam ramp = $ramp_list[$index]
  reset
  tran $step_list[$index] $stop_list[$index] 0 $step_list[$index]
  linearize v(vdd) i(vdd) v(xcore.xbias.nrs)

  let step = time[1] - time[0]
  let points = length(time)
  let tail = floor(window / step + 0.5)
  let vstart = vmin - 1m
  meas tran t_min when v(vdd)=vstart rise=1
  let late = time ge t_min

  * bands around the operating points and the end value
  let level = v(xcore.xbias.nrs)
  let level_sum = integ(level)
  let level_end = (level_sum[points - 1] - level_sum[points - 1 - tail]) / (tail * step)
  let low = 0.95 * ($gm_low + ($gm_full - $gm_low) * ($gm_full lt $gm_low))
  let high = 1.05 * ($gm_low + ($gm_full - $gm_low) * ($gm_full gt $gm_low))
  let outside_op = (level lt low) + (level gt high)
  let outside_end = (abs(level - level_end) gt 0.05 * abs(level_end)) * (time ge $ramp_list[$index])
  let worst = vecmax(((outside_end + outside_op) gt 0) * late * abs(time - t_min))
  let $result_list[$index] = worst * 1e6
  print $result_list[$index]
  set result_$index = "$&worst"

  if $index = 1
    let charge = integ(-i(vdd))
    let idd_ma = (charge[points - 1] - charge[points - 1 - tail]) / (tail * step) * 1e3
    print idd_ma
  end
  set index = 2
end

let fast = $result_1
let slow = $result_2
let settle_us = (fast + (slow - fast) * (slow gt fast)) * 1e6
print settle_us
.endc

.end
