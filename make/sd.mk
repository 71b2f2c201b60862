# ------------------------------------------------------------------------------
# sd.mk  SignalDetect ramp records at every corner
# ------------------------------------------------------------------------------

SD_CORNERS := tt,ss_cold,ss_hot,ff_hot
SD_RECORD  := build/sd_ramp.txt

.PHONY: sd-records
sd-records: $(SD_RECORD)

# The ramp runs about 5 minutes at each corner, so it stays out of CI. The
# figures also land in build/signoff/sd_ramp/spec/values.csv.
$(SD_RECORD): benches/sd_ramp.sp benches/prbs7.inc $(wildcard spice/*.spice) $(DRAWN:%=build/pex/%.spice)
	@mkdir -p $(@D)
	signoff sim $(CONFIG) sd_ramp --corner $(SD_CORNERS) --samples 0 -j 2 \
	    --out build/signoff/sd_ramp > $@.part
	mv $@.part $@
	cat $@
