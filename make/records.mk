# ------------------------------------------------------------------------------
# records.mk  Long runs kept out of CI, recorded in build/records
# ------------------------------------------------------------------------------

RECORDS := build/records

.PHONY: records crossings acq-records density-records

records: crossings acq-records density-records sd-records

# each block's shortest bench at the crossings of the ranges
crossings: build pex
	signoff sim records/crossings.toml tia_ac la_ac osc_step startup sd eye \
	    --samples 0 --out $(RECORDS)/crossings

# dark to 1.6 mA data at the corners that CI leaves out
acq-records: build pex
	signoff sim $(CONFIG) acq --corner tt,ss_hot --out $(RECORDS)/acq

# the mark-density eye at the corners and levels that CI leaves out
density-records: build pex
	signoff sim $(CONFIG) eye_density --corner tt,ss_cold,ss_hot,ff_hot \
	    --at ipp=14u,1.4m --out $(RECORDS)/density
