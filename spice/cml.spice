* ------------------------------------------------------------------------------
* cml.spice  CML output buffer with 50 ohm back-termination
* ------------------------------------------------------------------------------

.subckt cml inp inn outp outn ib isw vdd vss

* ------------------------------------------------------------------------------
* Predriver, 2 mA
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp  nsp  ib   vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=20 ad=29 as=29 pd=205.8 ps=205.8
xmp1  pn   inp  nsp vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=51.45 ps=51.45
xmp2  pp   inn  nsp vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=51.45 ps=51.45
* 250 ohm keeps the pole near 1.6 GHz against the output pair's gates
xrpp  vdd  pp   vss sky130_fd_pr__res_high_po w=4 l=1.8
xrpn  vdd  pn   vss sky130_fd_pr__res_high_po w=4 l=1.8

* ------------------------------------------------------------------------------
* Output pair, 11 mA from the swing current
* ------------------------------------------------------------------------------
xmsd  isw  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* two halves, since one 1100 um device falls outside the model bins
xmtoa nso  isw  vss vss sky130_fd_pr__nfet_01v8 w=550 l=0.3 nf=55 ad=79.75 as=79.75 pd=565.95 ps=565.95
xmtob nso  isw  vss vss sky130_fd_pr__nfet_01v8 w=550 l=0.3 nf=55 ad=79.75 as=79.75 pd=565.95 ps=565.95
xmo1  outn pp   nso vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7
xmo2  outp pn   nso vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7

* ------------------------------------------------------------------------------
* Back-termination
* ------------------------------------------------------------------------------
xrbp  vdd  outp vss sky130_fd_pr__res_high_po w=20 l=1.8
xrbn  vdd  outn vss sky130_fd_pr__res_high_po w=20 l=1.8

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwpp  pp   vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwpn  pn   vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwop  outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwon  outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends cml
