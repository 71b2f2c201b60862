* ------------------------------------------------------------------------------
* rx_core.spice  Magelin analog core
* ------------------------------------------------------------------------------

.include bias.spice
.include tia.spice
.include agcdet.spice
.include s2d.spice
.include la_sub.spice
.include la_stage.spice
.include osc.spice
.include cml.spice
.include sigdet.spice

.subckt rx_core iin outp outn en fast sd_raw vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias en ib_tia ib_agc ib_s2d ib_la1 ib_la2 ib_la3 ib_cml ib_sd isw_tia isw_agc isw_cml vdd vss bias

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
xtia  iin vo vagc en ib_tia isw_tia vdd vss tia
xagc  vo vagc en ib_agc isw_agc vdd vss agcdet
xs2d  vo s2p s2n fast ib_s2d vdd vss s2d

* ------------------------------------------------------------------------------
* Limiter, offset loop and output
* ------------------------------------------------------------------------------
xla1  s2p s2n l1p l1n osp osn ib_la1 vdd vss la_sub
xla2  l1p l1n l2p l2n ib_la2 vdd vss la_stage
xla3  l2p l2n l3p l3n ib_la3 vdd vss la_stage
xosc  l3p l3n osp osn fast vdd vss osc
xcml  l3p l3n outp outn ib_cml isw_cml vdd vss cml

* ------------------------------------------------------------------------------
* Signal detect
* ------------------------------------------------------------------------------
xsd   l1p l1n sd_raw en ib_sd vdd vss sigdet

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* 150 um runs between blocks on metal 2, near 0.1 fF/um per net
xwvo  vo   vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xws2p s2p  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xws2n s2n  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl1p l1p  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl1n l1n  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl2p l2p  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl2n l2n  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl3p l3p  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
xwl3n l3n  vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

.ends rx_core
