* ------------------------------------------------------------------------------
* agcdet.spice  Gain-control detector with dark replica
* ------------------------------------------------------------------------------

.subckt agcdet vo vagc en ib isw vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi   enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni   enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Local mirrors
* ------------------------------------------------------------------------------
* the same unit devices as the amplifier's, so every replica current keeps its ratio over corners
xmnr   ib   ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnm   npd  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpd   npd  npd  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpx1  npd  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsd   isw  isw  vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Dark replica at 1/4 scale
* ------------------------------------------------------------------------------
* T1 to T3 at 1/4 of the amplifier's widths, at the same current densities
xr1    rn1  rin  vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=5 ad=7.25 as=7.25 pd=51.45 ps=51.45
xr2    rvo  rcas rn1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=4.35 as=4.35 pd=30.87 ps=30.87
* four units of the amplifier's 500 ohm load
xrrl1  vdd  rl1  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl2  rl1  rl2  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl3  rl2  rl3  vss sky130_fd_pr__res_high_po w=4 l=4.9
xrrl4  rl3  rvo  vss sky130_fd_pr__res_high_po w=4 l=4.9
* bleed into rn1, 0.9 mA from a rail like the amplifier's
xrnb   rps  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrnb2  rps  ib   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrps   rps  rps  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpx   rps  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbl   rn1  rps  vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=1 nf=8 ad=20.88 as=20.88 pd=146.3 ps=146.3
xr3    vdd  rvo  rfb  rfb sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
* 1 mA sink from the swing current, as the follower's
xrsk   rfb  isw  vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.3 nf=20 ad=29 as=29 pd=205.8 ps=205.8
* four units of Rf, whose heads and body then share the amplifier's temperature coefficient
xrrf1  rin  rf1  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf2  rf1  rf2  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf3  rf2  rf3  vss sky130_fd_pr__res_high_po w=1 l=5
xrrf4  rf3  rfb  vss sky130_fd_pr__res_high_po w=1 l=5
* pedestal plus threshold, (100 uA + 100 uA) / 4 of swing current, so rvo sits 0.2 V
* below the dark vo as a fixed share of VDD
xmnw   npw  isw  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpw   npw  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpx3  npw  en   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpd   rin  npw  vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
* dominant pole for the replica loop
xcrin  rin  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica cascode bias, 12.5 uA into a diode plus 42 kohm
xmpc   rcas npd  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrc1  rcas rc1  vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xrrc2  rc1  rnc  vss sky130_fd_pr__res_high_po w=0.35 l=21.5
xmnc   rnc  rnc  vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ------------------------------------------------------------------------------
* Minimum comparator and charge pump
* ------------------------------------------------------------------------------
* the pair steers its tail to the pump while vo sits below the threshold rvo
xmca   vdd  vo   ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcb   nup  rvo  ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA tail
xmct   ncs  ib   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide for a small overdrive, so vagc reaches within 0.1 V of VDD at ss and -40 C
xmpu   nup  nup  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpu2  vagc nup  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA discharge
xmdn   vagc ib   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 10 pF integrator as four units, since a MIM plate over 40 um breaks capm.6
* 1 V/us up and 0.1 V/us down, so a bit's ripple on vagc stays near 1 mV
xcagc1 vagc vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcagc2 vagc vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcagc3 vagc vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcagc4 vagc vss sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xmrs   vagc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends agcdet
