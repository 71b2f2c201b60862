* ------------------------------------------------------------------------------
* s2d.spice  Single-ended to differential converter
* ------------------------------------------------------------------------------

.subckt s2d vo outp outn fast ib vdd vss

* ------------------------------------------------------------------------------
* Tail, 1 mA
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low Vdsat, since vo falls near 1.0 V at ff and 105 C under light
xmt   ns   ib   vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.3 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* ------------------------------------------------------------------------------
* Pair and loads
* ------------------------------------------------------------------------------
* gm/Id near 12 at 12.5 uA/um; 500 ohm loads give a gain of 3 and a 1 V pp limit
xmp   outp vo   ns  vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmn   outn vref ns  vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xrlp  vdd  outp vss sky130_fd_pr__res_high_po w=4 l=4.9
xrln  vdd  outn vss sky130_fd_pr__res_high_po w=4 l=4.9

* ------------------------------------------------------------------------------
* Reference integrator, 160 ns
* ------------------------------------------------------------------------------
* 76.5 um as four units, so the drawn resistors stay in one row
xri1a vo   ni1  vss sky130_fd_pr__res_high_po w=0.35 l=19.125
xri1b ni1  ni2  vss sky130_fd_pr__res_high_po w=0.35 l=19.125
xri1c ni2  ni3  vss sky130_fd_pr__res_high_po w=0.35 l=19.125
xri1d ni3  nri  vss sky130_fd_pr__res_high_po w=0.35 l=19.125
xri2  nri  vref vss sky130_fd_pr__res_high_po w=0.35 l=7.63
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* fast mode shorts 72 of the 80 kohm; a transmission gate, since vo sits too high for an NMOS alone at 1.62 V
xmpi  fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni  fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmfn  vo   fast  nri vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp  vo   fastb nri vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends s2d
