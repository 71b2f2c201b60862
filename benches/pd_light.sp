Magelin power-down under light bench
* ------------------------------------------------------------------------------
* pd_light.sp  Power-down and wake-up under full light
* ------------------------------------------------------------------------------

.include ../spice/rx_top.spice

.param vdd=1.8
.param ipp=1.6m
.param reset=100n
.param sleep=1.1u
.param release=2.1u
.param tstop=4.6u
.csparam release={release}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* the bench drivers have their own source, so only the receiver draws from vdd
vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------
* pd is held for the first 100 ns so the sequencer starts from reset, and every
* release falls while clk is low
vclk  clks  0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vpd   pds   0 pwl(0 {vdd} {reset} {vdd} {reset+100p} 0
+                 {sleep} 0 {sleep+100p} {vdd}
+                 {release} {vdd} {release+100p} 0)
xbclk clks  0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpd  pds   0 0 vdrv vdrv pd  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Photodiode and pad
* ------------------------------------------------------------------------------
* a steady 1.6 mA, the peak of 1.6 mA data, which loads both input clamps harder
* than data whose mean is half of it; with the pattern the run took 28 minutes
ipd   vdd   iin dc {ipp}
cpd   vdd   iin 0.5p
cpad  iin   0   0.1p

* ------------------------------------------------------------------------------
* Receiver
* ------------------------------------------------------------------------------
xtop  iin outp outn sd pd clk vdd 0 rx_top
csd   sd    0 10f

* ------------------------------------------------------------------------------
* Pads, lines and far-end loads
* ------------------------------------------------------------------------------
.include far_end.inc

* ------------------------------------------------------------------------------
* Input excursion and settling after the second release
* ------------------------------------------------------------------------------
.tran 0.1n {tstop} 0 1n
.save v(vdd) v(iin) i(vdd) v(xtop.xcore.osp) v(xtop.xcore.osn)

.control
run

* Input node
let iin_max_v = vecmax(v(iin))
let iin_min_v = vecmin(v(iin))
let above = vecmax(v(iin) - v(vdd))
let below = vecmax(-v(iin))
let excess = (above + below + abs(above - below)) / 2
let iin_excess_mv = (excess + abs(excess)) / 2 * 1e3
print iin_excess_mv
print iin_max_v
print iin_min_v

linearize i(vdd) v(xtop.xcore.osp) v(xtop.xcore.osn)
let step = time[1] - time[0]
let points = length(time)
let span = floor(20n / step + 0.5)
let tail = floor(100n / step + 0.5)

* Bias current: the supply current, photocurrent included, as a running mean
* over one 20 ns clock period. The photocurrent is left in because the
* follower's fixed sink returns it to ground in place of the follower's own.
let charge = integ(-i(vdd))
let ibias = (charge[span, points - 1] - charge[0, points - 1 - span]) / (span * step)
let tbias = (time[span, points - 1] + time[0, points - 1 - span]) / 2
let ibias_final = (charge[points - 1] - charge[points - 1 - tail]) / (tail * step)
let ibias_out = abs(ibias - ibias_final) gt 0.05 * abs(ibias_final)
let ibias_late = tbias gt release
let wake_bias_settle_us = vecmax(ibias_out * ibias_late * abs(tbias - release)) * 1e6

* Offset loop output
let offset = v(xtop.xcore.osp) - v(xtop.xcore.osn)
let offset_sum = integ(offset)
let offset_final = (offset_sum[points - 1] - offset_sum[points - 1 - tail]) / (tail * step)
let offset_out = abs(offset - offset_final) gt 5m
let offset_late = time gt release
let wake_offset_settle_us = vecmax(offset_out * offset_late * abs(time - release)) * 1e6

print wake_bias_settle_us
print wake_offset_settle_us
.endc

.end
