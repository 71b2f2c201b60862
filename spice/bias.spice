* ------------------------------------------------------------------------------
* bias.spice  Constant-gm and swing current references
* ------------------------------------------------------------------------------

.subckt bias en ib_tia ib_agc ib_s2d ib_la1 ib_la2 ib_la3 ib_cml ib_sd isw_tia isw_agc isw_cml vdd vss

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
xmpi  enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmni  enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Constant-gm core, 50 uA
* ------------------------------------------------------------------------------
* long channels for mirror accuracy; K = 4 as four unit devices
xmn1  ng  ng  vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2a pg  ng  nrs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2b pg  ng  nrs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2c pg  ng  nrs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2d pg  ng  nrs vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Rs sets gm1 = 1/Rs in strong inversion; trimmed by simulation to 50 uA at tt
xrs   nrs vss vss sky130_fd_pr__res_high_po w=1 l=4.6
xmp1  ng  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2  pg  pg  vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Start-up leg
* ------------------------------------------------------------------------------
* weak pull-up, about 1 uA; off in power-down
xmps  sx  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmns  sx  ng  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnst pg  sx  nst vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnse nst en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
xmppd pg  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnpd ng  enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Constant-gm outputs, 50 uA each
* ------------------------------------------------------------------------------
xmo1  ib_tia pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo2  ib_agc pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo3  ib_s2d pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo4  ib_la1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo5  ib_la2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo6  ib_la3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo7  ib_cml pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmo8  ib_sd  pg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ------------------------------------------------------------------------------
* Swing current, VDD/8 across a res_high_po replica
* ------------------------------------------------------------------------------
* eight equal units, so the ratio holds over the resistor corner; VDD/8 leaves
* room for the weak PMOS diode at ss and -40 C
xrd1  vdd nd1  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd2  nd1 nd2  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd3  nd2 nd3  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd4  nd3 nd4  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd5  nd4 nd5  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd6  nd5 nd6  vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd7  nd6 ndiv vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrd8  ndiv nden vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xmnde nden en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS pair, since the inputs sit near 0.22 V
xmpt  ntl  pg   vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xmpa  na   ndiv ntl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpb  nout nrep ntl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmna  na   na   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb  nout na   vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the swing loop
xcc   nout vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmsw  psw  nout nrep vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2.25 kohm for 100 uA at VDD/8
xrrep nrep vss vss sky130_fd_pr__res_high_po w=1 l=5.75
* wide and short, so its Vsg leaves room for the replica at ss and -40 C
xmpsw psw  psw vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xmnof nout enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpof psw  en  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swing outputs, 100 uA each
xms1  isw_tia psw vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xms3  isw_agc psw vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16
xms2  isw_cml psw vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=129.16 ps=129.16

.ends bias
