# ------------------------------------------------------------------------------
# sequencer.mk  Wake-up sequencer gate netlist and SPICE
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A

SEQUENCER_RTL     := rtl/rx_sequencer.sv
SEQUENCER_NETLIST := build/rx_sequencer.v
SEQUENCER_SPICE   := build/rx_sequencer.spice

.PHONY: sequencer
sequencer: $(SEQUENCER_NETLIST) $(SEQUENCER_SPICE)

# abc can hang when TERM is unset or TMPDIR is a long path.
$(SEQUENCER_NETLIST): $(SEQUENCER_RTL) scripts/synth_sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp TERM=dumb PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) \
	SEQUENCER_RTL=$(SEQUENCER_RTL) SEQUENCER_NETLIST=$@ \
	    yosys -q -l $(@D)/rx_sequencer.synth.log -c scripts/synth_sequencer.tcl

$(SEQUENCER_SPICE): $(SEQUENCER_NETLIST) scripts/gates_to_spice.py
	PDK_ROOT=$(PDK_ROOT) python3 scripts/gates_to_spice.py $< --top rx_sequencer --pdk $(PDK) -o $@
