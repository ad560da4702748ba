# Datasheet curves, outside CI

.PHONY: plots

PLOTS_RUNS := build/plots
PLOTS_CONFIG := plots/saclna_plots.toml
# the drawn cells are simulated extracted, so a drawing's change runs the curves again
PLOTS_INPUTS := build/rgate.spice $(DRAWN:%=build/gds/%.gds) benches/reference.spice signoff/saclna.benches \
	$(wildcard cells/*.spice)
PLOTS := $(addprefix doc/plots/,gain_s11.png noise_figure.png wake.png detector_step.png)

plots: $(PLOTS)

# run BENCH of CONFIG at CORNER into build/plots/BENCH_CORNER, whose FILE the curve reads
define plots_run
$(PLOTS_RUNS)/$(1)_$(3)/spec/$(1)/$(3)/$(4): benches/$(1).spice $(2) $(PLOTS_INPUTS)
	rm -rf $(PLOTS_RUNS)/$(1)_$(3)
	signoff sim $(2) $(1) --corner $(3) --samples 0 --out $(PLOTS_RUNS)/$(1)_$(3)
endef

$(eval $(call plots_run,sp,signoff/saclna.toml,tt,sp_band_port2.dat))
$(eval $(call plots_run,noise,signoff/saclna.toml,tt,noise_band.dat))
$(eval $(call plots_run,wake,signoff/saclna.toml,tt,wake_tran.dat))
$(foreach corner,tt_cold tt tt_hot,$(eval $(call plots_run,detector_sweep,$(PLOTS_CONFIG),$(corner),detector_sweep.dat)))

# draw each curve from its runs
doc/plots/gain_s11.png: $(PLOTS_RUNS)/sp_tt/spec/sp/tt/sp_band_port2.dat saclna/plots.py
	$(PYTHON) -m saclna.plots band --run $(<D) --output $@

doc/plots/noise_figure.png: $(PLOTS_RUNS)/noise_tt/spec/noise/tt/noise_band.dat saclna/plots.py
	$(PYTHON) -m saclna.plots noise --run $(<D) --output $@

doc/plots/wake.png: $(PLOTS_RUNS)/wake_tt/spec/wake/tt/wake_tran.dat saclna/plots.py
	$(PYTHON) -m saclna.plots wake --run $(<D) --output $@

DETECTOR_SWEEPS := $(foreach corner,tt_cold tt tt_hot,$(PLOTS_RUNS)/detector_sweep_$(corner)/spec/detector_sweep/$(corner)/detector_sweep.dat)

doc/plots/detector_step.png: $(DETECTOR_SWEEPS) saclna/plots.py
	$(PYTHON) -m saclna.plots detector $(foreach sweep,$(DETECTOR_SWEEPS),--run $(dir $(sweep))) --output $@
