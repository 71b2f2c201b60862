Magelin power-down current bench
* ------------------------------------------------------------------------------
* pd_current.sp  Supply current in power-down, dark
* ------------------------------------------------------------------------------

.include ../spice/rx_top.spice

.param vdd=1.8
.param tstop=600n
.param window=200n
.csparam window={window}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* the bench drivers have their own source, so only the receiver draws from vdd
vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}

* ------------------------------------------------------------------------------
* Clock and power-down
* ------------------------------------------------------------------------------
vclk  clks  0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vpd   pds   0 {vdd}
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
* Supply current
* ------------------------------------------------------------------------------
.tran 0.1n {tstop} 0 1n
.save i(vdd)

.control
run
linearize
let step = time[1] - time[0]
let points = length(time)
let tail = floor(window / step + 0.5)

* ten clock periods, so the clock gate's own edges average out
let charge = integ(-i(vdd))
let idd_ua = (charge[points - 1] - charge[points - 1 - tail]) / (tail * step) * 1e6

print idd_ua
.endc

.end
