# ------------------------------------------------------------------------------
# datasheet.mk  Datasheet curves from typical-corner runs
# ------------------------------------------------------------------------------

DATASHEET_RUNS := build/datasheet
ZT_CURRENTS    := 0,14u,40u,100u,200u,400u,700u,1m,1.4m,1.6m

.PHONY: datasheet-plots

# about 15 CPU-minutes, outside CI; the PNG files in doc/ are its output
datasheet-plots: build pex
	signoff sim $(CONFIG) eye --corner tt --at ipp=14u,1.4m --samples 0 -j 2 \
	    --out $(DATASHEET_RUNS)/eye
	signoff sim $(CONFIG) tia_ac --corner tt --at idc=$(ZT_CURRENTS) -j 2 \
	    --out $(DATASHEET_RUNS)/tia_ac
	signoff sim $(CONFIG) sd_ramp --corner tt --samples 0 --out $(DATASHEET_RUNS)/sd_ramp
	signoff sim $(CONFIG) wakeup --corner tt --out $(DATASHEET_RUNS)/wakeup
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUNS) doc
