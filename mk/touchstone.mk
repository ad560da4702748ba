# Touchstone views, outside CI

.PHONY: touchstone

TOUCHSTONE_RUNS := build/touchstone
TOUCHSTONE_CONFIG := touchstone/saclna_touchstone.toml
TOUCHSTONE_CORNERS := tt ss_hot ss_cold ff_hot ff_cold
TOUCHSTONE_INPUTS := build/rgate.spice $(DRAWN:%=build/gds/%.gds) benches/reference.spice signoff/saclna.benches \
	signoff/saclna.limits.toml $(wildcard cells/*.spice)

# run BENCH of CONFIG at CORNER into build/touchstone/BENCH_CORNER, whose FILE the views read; a
# failed run leaves no folder, so that make runs it again
define touchstone_run
$(TOUCHSTONE_RUNS)/$(1)_$(3)/spec/$(1)/$(3)/$(4): benches/$(1).spice $(2) $(5) $(TOUCHSTONE_INPUTS)
	rm -rf $(TOUCHSTONE_RUNS)/$(1)_$(3)
	signoff sim $(2) $(1) --corner $(3) --samples 0 --out $(TOUCHSTONE_RUNS)/$(1)_$(3) || \
	  { rm -rf $(TOUCHSTONE_RUNS)/$(1)_$(3); exit 1; }
endef

$(foreach corner,$(TOUCHSTONE_CORNERS),\
  $(eval $(call touchstone_run,touchstone,$(TOUCHSTONE_CONFIG),$(corner),post.log,\
    saclna/touchstone_post.py saclna/touchstone.py saclna/noiseparams.py))\
  $(eval $(call touchstone_run,touchstone_quad,$(TOUCHSTONE_CONFIG),$(corner),run.log))\
  $(eval $(call touchstone_run,sp,signoff/saclna.toml,$(corner),post.log,saclna/sp_post.py saclna/sparams.py)))

TOUCHSTONE_FILES := $(foreach corner,$(TOUCHSTONE_CORNERS),\
	$(TOUCHSTONE_RUNS)/touchstone_$(corner)/spec/touchstone/$(corner)/post.log \
	$(TOUCHSTONE_RUNS)/touchstone_quad_$(corner)/spec/touchstone_quad/$(corner)/run.log \
	$(TOUCHSTONE_RUNS)/sp_$(corner)/spec/sp/$(corner)/post.log)

# the macro's two-port in both gain modes with its noise parameters, the quad's one-port, and the sp
# bench's figures at each corner, all from the runs of one commit
touchstone: $(TOUCHSTONE_FILES)
	$(PYTHON) -m saclna.touchstone --runs $(TOUCHSTONE_RUNS) --output doc/touchstone
