Magelin wake-up bench
* ------------------------------------------------------------------------------
* wakeup.sp  Wake-up from power-down, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_top.spice

.param vdd=1.8
.param release=200n
.param tstop=9.3u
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
* The release falls while clk is low, 5 ns before a rising edge. The clock
* stops at 3 us, after qualification, so that the long settling tail runs
* with a coarse step; nothing the rows judge needs it there.
vclkr clkr  0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
bclk  clks  0 v=v(clkr) * (time < 3u)
vpd   pds   0 pulse({vdd} 0 {release} 100p 100p 1 2)
xbclk clks  0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpd  pds   0 0 vdrv vdrv pd  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Photodiode and pad, dark
* ------------------------------------------------------------------------------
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
* Settling after release
* ------------------------------------------------------------------------------
* The offset capacitors start 80 mV apart, as an input offset would leave
* them, so the fast mode has a real step to acquire. The run lasts five
* normal-mode time constants (1.6 us at typical) after fast falls at 1.22 us,
* so that the end value is the settled one.
.ic v(xtop.xcore.osp)={vdd} v(xtop.xcore.osn)={vdd - 0.08}
.tran 0.1n {tstop} 0 1n
.save v(xtop.xcore.xbias.nrs) v(xtop.xcore.xbias.nrep) v(xtop.xcore.xbias.ndiv)
+ v(xtop.xcore.osp) v(xtop.xcore.osn) v(xtop.en) v(xtop.fast)

.control
run
linearize v(xtop.xcore.xbias.nrs) v(xtop.xcore.xbias.nrep) v(xtop.xcore.xbias.ndiv) v(xtop.xcore.osp) v(xtop.xcore.osn) v(xtop.en) v(xtop.fast)
let step = time[1] - time[0]
let points = length(time)
let tail = floor(100n / step + 0.5)
let late = time gt release

* constant-gm and swing references, each within 5% of its end value
let worst = 0
foreach node xtop.xcore.xbias.nrs xtop.xcore.xbias.nrep
  let level = v($node)
  let level_sum = integ(level)
  let level_end = (level_sum[points - 1] - level_sum[points - 1 - tail]) / (tail * step)
  let outside = abs(level - level_end) gt 0.05 * abs(level_end)
  let candidate = vecmax(outside * late * abs(time - release))
  let worst = worst + (candidate - worst) * (candidate gt worst)
end
* The swing replica must also sit within 5% of its divider tap, the value
* that its loop regulates to, so a reference that never starts fails.
let target = v(xtop.xcore.xbias.ndiv)
let outside = abs(v(xtop.xcore.xbias.nrep) - target) gt 0.05 * abs(target)
let candidate = vecmax(outside * late * abs(time - release))
let worst = worst + (candidate - worst) * (candidate gt worst)
let bias_settle_us = worst * 1e6

* offset loop output within 5 mV of its end value
let offset = v(xtop.xcore.osp) - v(xtop.xcore.osn)
let offset_sum = integ(offset)
let offset_end = (offset_sum[points - 1] - offset_sum[points - 1 - tail]) / (tail * step)
let offset_out = abs(offset - offset_end) gt 5m
let offset_settle_us = vecmax(offset_out * late * abs(time - release)) * 1e6
meas tran offset_start find offset at=release
let offset_step_mv = (offset_start - offset_end) * 1e3

print bias_settle_us
print offset_settle_us
print offset_step_mv

* the sequence itself, for the datasheet's curve
let en = v(xtop.en)
let fast = v(xtop.fast)
let bias = v(xtop.xcore.xbias.nrs)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en fast bias offset
.endc

.end
