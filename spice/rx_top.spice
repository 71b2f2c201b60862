* ------------------------------------------------------------------------------
* rx_top.spice  Magelin receiver with wake-up sequencer
* ------------------------------------------------------------------------------

.include rx_core.spice
.include ../build/rx_sequencer.spice

.subckt rx_top iin outp outn sd pd clk vdd vss

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------
xcore iin outp outn en fast sd_raw vdd vss rx_core

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
xseq  clk pd sd_raw en fast sd vdd vss rx_sequencer

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* 50 um runs between the core and the sequencer on metal 2, near 0.1 fF/um per net
xwen  en     vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwfst fast   vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xwsdr sd_raw vss sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.ends rx_top
