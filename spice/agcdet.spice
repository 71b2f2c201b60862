* ------------------------------------------------------------------------------
* agcdet.spice  Gain-control detector with dark replica
* ------------------------------------------------------------------------------

.subckt agcdet vo vagc en ib vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Local mirrors
* ------------------------------------------------------------------------------
xmnr  ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnm  npd  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd  npd  npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnm2 nps  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmps  nps  nps  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpx1 npd  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpx2 nps  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Dark replica at 1/16 scale
* ------------------------------------------------------------------------------
* T1 to T3 at 1/16 of the amplifier's widths, at the same current densities
xr1   rn1  rin  vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.63 as=3.63 pd=25.58 ps=25.58
xr2   rvo  rcas rn1 vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.63 as=3.63 pd=25.58 ps=25.58
* 16 kohm load
xrrl  vdd  rvo  vss sky130_fd_pr__res_high_po w=0.35 l=16.2
xrbl  rvo  nps  vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.25 ad=1.31 as=1.31 pd=9.58 ps=9.58
xr3   vdd  rvo  rfb  rfb sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 ad=3.63 as=3.63 pd=25.58 ps=25.58
* 250 uA sink, 1/16 of the follower's, long and wide to stay saturated near 0.3 V
xrsk  rfb  ib   vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
* Rf x 16
xrrf  rin  rfb  vss sky130_fd_pr__res_high_po w=0.35 l=33.5
* pedestal plus threshold, (100 uA + 100 uA) / 16, so rvo sits 0.2 V below the dark vo
* the diode's width at four times its length, as narrow devices ran 30% high at ff and 105 C
xrpd  rin  npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* dominant pole for the replica loop
xcrin rin  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica cascode bias, 3 uA into a diode plus 100 kohm
xmpc  rcas npd  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrc  rcas rnc  vss sky130_fd_pr__res_high_po w=0.35 l=98
xmnc  rnc  rnc  vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.18 as=0.18 pd=1.86 ps=1.86

* ------------------------------------------------------------------------------
* Minimum comparator and charge pump
* ------------------------------------------------------------------------------
* the pair steers its tail to the pump while vo sits below the threshold rvo
xmca  vdd  vo   ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb  nup  rvo  ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 uA tail
xmct  ncs  ib   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu  nup  nup  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu2 vagc nup  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA discharge
xmdn  vagc ib   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 5 pF integrator, 4 V/us up and 0.4 V/us down
xcagc vagc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xmrs  vagc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
xwvo  vo   vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwagc vagc vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends agcdet
