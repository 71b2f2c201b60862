Magelin limiter stage AC bench
* ------------------------------------------------------------------------------
* la_ac.sp  Limiter stage gain and bandwidth with real loads
* ------------------------------------------------------------------------------

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd   vdd   0 {vdd}
ven   en    0 {vdd}
xbias en ib_tia ib_agc ib_s2d ib_la1 ib_la2 ib_la3 ib_cml ib_sd isw_tia isw_agc isw_cml vdd 0 bias
* references with no stage here end in diodes as in the core
xdt   ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xda   ib_agc ib_agc 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdsd  ib_sd  ib_sd  0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdw   isw_tia isw_tia 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdw2  isw_agc isw_agc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Source stage
* ------------------------------------------------------------------------------
* a first stage with offset subtraction idle drives both stages under test, as
* the converter and limiter 1 do in the core
vcm   cm    0 {vdd-0.28}
vip   ip    cm dc 0 ac 0.5
vin   in    cm dc 0 ac 0.5 180
xsrc  ip in ap an cm cm ib_la1 vdd 0 la_sub

* ------------------------------------------------------------------------------
* Stage loaded by a stage
* ------------------------------------------------------------------------------
xdut1 ap an bp bn ib_la2 vdd 0 la_stage
xld1  bp bn cp cn ib_s2d vdd 0 la_stage

* ------------------------------------------------------------------------------
* Stage loaded by the CML buffer
* ------------------------------------------------------------------------------
xdut2 ap an dp dn ib_la3 vdd 0 la_stage
xcml  dp dn outp outn ib_cml isw_cml vdd 0 cml
.include far_end.inc

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.ac dec 40 10meg 20g

.control
run
let gstage = db((v(bp) - v(bn)) / (v(ap) - v(an)))
let gcml = db((v(dp) - v(dn)) / (v(ap) - v(an)))
meas ac stage_gain_db find gstage at=10e6
meas ac cml_gain_db find gcml at=10e6
let stage_mid = stage_gain_db - 3
let cml_mid = cml_gain_db - 3
meas ac stage_f3 when gstage=stage_mid fall=1
meas ac cml_f3 when gcml=cml_mid fall=1
let stage_bw_ghz = stage_f3 / 1e9
let cml_bw_ghz = cml_f3 / 1e9
let stage_gain = 10^(stage_gain_db / 20)
let cml_gain = 10^(cml_gain_db / 20)
print stage_gain stage_bw_ghz cml_gain cml_bw_ghz
.endc

.end
