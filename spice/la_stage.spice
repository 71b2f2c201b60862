* ------------------------------------------------------------------------------
* la_stage.spice  Resistor-loaded limiter stage
* ------------------------------------------------------------------------------

.subckt la_stage inp inn outp outn ib vdd vss

* ------------------------------------------------------------------------------
* Tail, 1.5 mA
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt   ns   ib   vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=15 ad=21.75 as=21.75 pd=154.4 ps=154.4

* ------------------------------------------------------------------------------
* Pair and loads
* ------------------------------------------------------------------------------
* gm/Id near 12; 333 ohm gives I.R of 0.5 V and a gain of 3
xm1   outn inp  ns  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm2   outp inn  ns  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xrlp  vdd  outp vss sky130_fd_pr__res_high_po w=4 l=2.8
xrln  vdd  outn vss sky130_fd_pr__res_high_po w=4 l=2.8

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwop  outp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xwon  outn vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends la_stage
