* ------------------------------------------------------------------------------
* agcdet.spice  Gain-control detector with dark replica
* ------------------------------------------------------------------------------

.subckt agcdet vo vagc en ib isw vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Local mirrors
* ------------------------------------------------------------------------------
* the same unit devices as the amplifier's, so every replica current keeps its ratio over corners
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnm  npd  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd  npd  npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnm2 nps  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmps  nps  nps  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpx1 npd  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpx2 nps  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd  isw  isw  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Dark replica at 1/4 scale
* ------------------------------------------------------------------------------
* T1 to T3 at 1/4 of the amplifier's widths, at the same current densities
xr1   rn1  rin  vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=51.45 ps=51.45
xr2   rvo  rcas rn1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
* four units of the amplifier's 500 ohm load
xrrl1 vdd  rl1  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl2 rl1  rl2  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl3 rl2  rl3  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl4 rl3  rvo  vss sky130_fd_pr__res_high_po w=4 l=4.9
* bleed into rn1, 0.9 mA from a rail like the amplifier's
xrnb  rps  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnb2 rps  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrps  rps  rps  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpx  rps  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbl  rn1  rps  vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=146.3 ps=146.3
xr3   vdd  rvo  rfb  rfb sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
* 1 mA sink from the swing current, as the follower's
xrsk  rfb  isw  vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=20 ad=29 as=29 pd=205.8 ps=205.8
* four units of Rf, whose heads and body then share the amplifier's temperature coefficient
xrrf1 rin  rf1  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf2 rf1  rf2  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf3 rf2  rf3  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf4 rf3  rfb  vss sky130_fd_pr__res_high_po w=1 l=5
* pedestal plus threshold, (100 uA + 100 uA) / 4 of swing current, so rvo sits 0.2 V
* below the dark vo as a fixed share of VDD
xmnw  npw  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpw  npw  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpx3 npw  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd  rin  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
* dominant pole for the replica loop
xcrin rin  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica cascode bias, 12.5 uA into a diode plus 42 kohm
xmpc  rcas npd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrc  rcas rnc  vss sky130_fd_pr__res_high_po w=0.35 l=43
xmnc  rnc  rnc  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ------------------------------------------------------------------------------
* Bottom detector on vo
* ------------------------------------------------------------------------------
* tails from the swing current, whose low Vdsat keeps both pairs working as vo
* falls to 0.9 V at ff and 105 C
xmdt1 ds1  isw  vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdt2 ds2  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmda  da1  vo   ds1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdb  db1  hold ds1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 V drops set the attack gates low enough for the hold to reach 0.85 V;
* the larger load holds the attack device off at zero overdrive
xrda  vdd  da1  vss sky130_fd_pr__res_high_po w=0.35 l=31.6
xrdb  vdd  db1  vss sky130_fd_pr__res_high_po w=0.35 l=26.3
xmaa  hold da1  ds2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmab  vdd  db1  ds2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchd  hold vss  sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ------------------------------------------------------------------------------
* Decay tap
* ------------------------------------------------------------------------------
* The hold decays towards rvo plus 25 uA of swing current in 7.5 kohm, a fixed
* share of VDD, so its rate holds over corners. An equal sink takes the tap
* current back out of rvo.
xmtn  ntp  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtp  ntp  ntp  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmts  rtap ntp  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpx4 ntp  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrtap rtap rmid vss sky130_fd_pr__res_high_po w=0.35 l=5.27
xrtb  rmid rvo  vss sky130_fd_pr__res_high_po w=0.35 l=2.63
xmtk  rvo  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdk  hold rtap vss sky130_fd_pr__res_high_po w=0.35 l=90

* ------------------------------------------------------------------------------
* Integrator bias
* ------------------------------------------------------------------------------
xmgn  gbp  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgp  gbp  gbp  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpx5 gbp  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gate one Vsg under VDD less 25 uA in 15 kohm
xmgc  gcp  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrgc  vdd  ngc  vss sky130_fd_pr__res_high_po w=0.35 l=16
xmgd  ngc  gcp  gcp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Gain-control integrator
* ------------------------------------------------------------------------------
* The pair compares the hold with rvo plus a third of the tap drop, which keeps
* vo near 0.28 V pp at 1.4 mA and the converter short of its limit. 25 uA a
* side, degenerated by 47 kohm.
xmia  ga   rmid gsa vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmib  gb   hold gsb vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrgd  gsa  gsb  vss sky130_fd_pr__res_high_po w=0.35 l=49.5
xmga  gsa  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgb  gsb  isw  vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS sources keep the pair drains near VDD - 0.25 V; folded cascodes
xmsa  ga   gbp  vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmsb  gb   gbp  vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmca  gfa  gcp  ga  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcb  gfb  gcp  gb  vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfa  gfa  gfa  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfb  gfb  gfb  nfb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrfb  nfb  vss  vss sky130_fd_pr__res_high_po w=0.35 l=10.5
* output mirrors; vagc must reach vss, so the pull-down has no cascode
xmoa  vagc gfa  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 kohm under the up mirror, since its drain sits 0.3 V under the diode's at ss and -40 C
xmob  gup  gfb  nob vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrob  nob  vss  vss sky130_fd_pr__res_high_po w=0.35 l=10.5
* the cascode holds the diode near the output's Vsd; the PMOS is wide, so vagc
* reaches within 0.15 V of VDD at ss and -40 C
xmuc  gup  gcp  ngu vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmup  ngu  gup  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmuo  vagc gup  vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpx6 gup  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 pF as four 25 um by 50 um units
xcag1 vagc vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcag2 vagc vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcag3 vagc vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xcag4 vagc vss  sky130_fd_pr__cap_mim_m3_1 w=25 l=50
xmrs  vagc enb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwvo  vo   vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwagc vagc vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwhd  hold vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.ends agcdet
