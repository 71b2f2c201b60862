Magelin wake-up bench
* ------------------------------------------------------------------------------
* wakeup.sp  Wake-up from power-down, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_top.spice

.param vdd=1.8
.param release=200n
.param tstop=3.5u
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
* the release falls while clk is low, 5 ns before a rising edge
vclk  clks  0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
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
.tran 0.1n {tstop} 0 1n
.save i(vdd) v(xtop.xcore.osp) v(xtop.xcore.osn)

.control
run
linearize i(vdd) v(xtop.xcore.osp) v(xtop.xcore.osn)
let step = time[1] - time[0]
let points = length(time)
let span = floor(20n / step + 0.5)
let tail = floor(100n / step + 0.5)

* Bias current: the whole receiver's supply current, far-end loads included,
* as a running mean over one 20 ns clock period centred on each point, so the
* sequencer's clock-edge spikes cancel.
let charge = integ(-i(vdd))
let ibias = (charge[span, points - 1] - charge[0, points - 1 - span]) / (span * step)
let tbias = (time[span, points - 1] + time[0, points - 1 - span]) / 2
let ibias_final = (charge[points - 1] - charge[points - 1 - tail]) / (tail * step)
let ibias_out = abs(ibias - ibias_final) gt 0.05 * abs(ibias_final)
let ibias_late = tbias gt release
let bias_settle_us = vecmax(ibias_out * ibias_late * abs(tbias - release)) * 1e6

* Offset loop output
let offset = v(xtop.xcore.osp) - v(xtop.xcore.osn)
let offset_sum = integ(offset)
let offset_final = (offset_sum[points - 1] - offset_sum[points - 1 - tail]) / (tail * step)
let offset_out = abs(offset - offset_final) gt 5m
let offset_late = time gt release
let offset_settle_us = vecmax(offset_out * offset_late * abs(time - release)) * 1e6

print bias_settle_us
print offset_settle_us
.endc

.end
