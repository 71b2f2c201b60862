* ------------------------------------------------------------------------------
* la_sub.spice  First limiter stage with offset subtraction
* ------------------------------------------------------------------------------

.subckt la_sub inp inn outp outn osp osn ib vdd vss

* ------------------------------------------------------------------------------
* Tails, 1.5 mA and 0.2 mA
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt   ns   ib   vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.3 nf=15 ad=21.75 as=21.75 pd=154.4 ps=154.4
xmts  nss  ib   vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Signal pair and loads
* ------------------------------------------------------------------------------
xm1   outn inp  ns  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm2   outp inn  ns  vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xrlp  vdd  outp vss sky130_fd_pr__res_high_po w=4 l=2.8
xrln  vdd  outn vss sky130_fd_pr__res_high_po w=4 l=2.8

* ------------------------------------------------------------------------------
* Subtracting pair
* ------------------------------------------------------------------------------
* gm.R near 0.6, so the offset loop gain through two more stages is near 5
xm3   outp osp  nss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4   outn osn  nss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwop  outp vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xwon  outn vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.ends la_sub
