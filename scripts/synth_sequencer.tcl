# ------------------------------------------------------------------------------
# synth_sequencer.tcl  rx_sequencer synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_sequencer.tcl: PDK_ROOT is not set"
    exit 1
}
set pdk     [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set liberty "$::env(PDK_ROOT)/$pdk/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
set rtl     [expr {[info exists ::env(SEQUENCER_RTL)]     ? $::env(SEQUENCER_RTL)     : "rtl/rx_sequencer.sv"}]
set netlist [expr {[info exists ::env(SEQUENCER_NETLIST)] ? $::env(SEQUENCER_NETLIST) : "build/rx_sequencer.v"}]

foreach path [list $liberty $rtl] {
    if {![file readable $path]} {
        puts stderr "synth_sequencer.tcl: cannot read $path"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------------------
# The kit cells instantiated in the RTL (clock gate, output drivers) are read
# as black boxes from the Liberty file.
read_liberty -lib $liberty
read_slang $rtl --top rx_sequencer
hierarchy -check -top rx_sequencer

# ------------------------------------------------------------------------------
# Generic synthesis
# ------------------------------------------------------------------------------
synth -top rx_sequencer -flatten

# ------------------------------------------------------------------------------
# Technology mapping
# ------------------------------------------------------------------------------
# The lpflow cells carry extra supplies and are kept out of this block.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------
check -assert -mapped
stat -liberty $liberty

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
