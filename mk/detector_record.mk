# Detector constant's record, outside CI

.PHONY: detector-record

RECORD_RUNS := build/detector_record
# the drawn cells are simulated extracted, so a drawing's change runs the record again
RECORD_INPUTS := build/rgate.spice $(DRAWN:%=build/gds/%.gds) benches/reference.spice benches/detector_k.spice \
	signoff/saclna.benches $(wildcard cells/*.spice)
RECORD_SIGNOFF_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
RECORD_PLOTS_CORNERS := tt_cold tt_hot

# run BENCH of CONFIG at CORNER into build/detector_record/BENCH_CORNER, whose FILE the record reads
define record_run
$(RECORD_RUNS)/$(1)_$(3)/spec/$(1)/$(3)/$(4): benches/$(1).spice $(2) $(RECORD_INPUTS)
	rm -rf $(RECORD_RUNS)/$(1)_$(3)
	signoff sim $(2) $(1) --corner $(3) --samples 0 --out $(RECORD_RUNS)/$(1)_$(3)
endef

$(foreach corner,$(RECORD_SIGNOFF_CORNERS),\
  $(eval $(call record_run,testmode,signoff/saclna.toml,$(corner),post.log))\
  $(eval $(call record_run,sp,signoff/saclna.toml,$(corner),run.log)))
$(foreach corner,$(RECORD_PLOTS_CORNERS),\
  $(eval $(call record_run,testmode,plots/saclna_plots.toml,$(corner),post.log))\
  $(eval $(call record_run,sp,plots/saclna_plots.toml,$(corner),run.log)))

RECORD_FILES := $(foreach corner,$(RECORD_SIGNOFF_CORNERS) $(RECORD_PLOTS_CORNERS),\
	$(RECORD_RUNS)/testmode_$(corner)/spec/testmode/$(corner)/post.log \
	$(RECORD_RUNS)/sp_$(corner)/spec/sp/$(corner)/run.log)

# K, the step at -30 dBm and the replica current at each corner
detector-record: $(RECORD_FILES)
	$(PYTHON) -m saclna.detector_record --runs $(RECORD_RUNS) --output doc/records/detector_constant.md
