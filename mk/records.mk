# Model records, outside CI

.PHONY: records

MODEL_RUNS := build/records/model
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

# fit the model at every corner, then the compression and packet-timing records from those fits;
# a corner whose fit fails is recorded as a failure
records: build
	-signoff sim signoff/saclna.toml model --corner $(MODEL_CORNERS) -j 5 --samples 0 --out $(MODEL_RUNS)
	$(PYTHON) -m model.compression_record --runs $(MODEL_RUNS)/spec/model --folder build/records/two_tone \
	  --output doc/records/compression.md
	$(PYTHON) -m model.packet_timing --card $(MODEL_RUNS)/spec/model/tt/saclna_fit.spice \
	  --folder build/records/packet_timing --output doc/records/packet_timing.md
