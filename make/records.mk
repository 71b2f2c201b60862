# ------------------------------------------------------------------------------
# records.mk  Long runs kept out of CI, recorded in build/records
# ------------------------------------------------------------------------------

RECORDS := build/records

.PHONY: records crossings

records: crossings

# each block's shortest bench at the crossings of the ranges
crossings: build
	signoff sim records/crossings.toml tia_ac la_ac osc_step startup sd eye \
	    --samples 0 --out $(RECORDS)/crossings
