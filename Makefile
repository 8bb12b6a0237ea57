PYTHON ?= python3
CONFIG := signoff/dq.toml
BUILD := build

.PHONY: all channel generated test model lane logic lint signoff plots eye clean

all: channel

# BENCH MODELS
channel: $(BUILD)/tb/channel_10db.sp

$(BUILD)/tb/channel_10db.sp: tb/channel.py
	$(PYTHON) tb/channel.py --out-dir $(BUILD)/tb

# GENERATED CIRCUITS (committed; remade by hand)
generated:
	$(PYTHON) circuits/vref_dac.py > circuits/vref_dac.sp
	$(PYTHON) circuits/dly_line.py > circuits/dly_line.sp
	$(PYTHON) tb/blocks/dly_line.py > tb/blocks/dly_line.sp

# TESTS
test: all
	$(PYTHON) -m pytest -q tests

# SIMULATION
model: all
	signoff sim $(CONFIG) model --corner tt

lane: all
	signoff sim $(CONFIG) lane --corner tt

logic:
	signoff sim $(CONFIG) logic

lint:
	TMPDIR=/tmp bash tb/logic/lint.sh

signoff: all
	signoff run $(CONFIG)

# PLOTS (committed PNGs, remade by hand)
plots: all
	$(PYTHON) tb/plot_channel.py --out doc/plots/channel_loss.png

# the tt read eye from a lane run folder: make eye RUN=build/signoff/dq/spec/lane/tt FIRST=<first_data it printed>
eye:
	$(PYTHON) tb/plot_eye.py $(RUN) --first-data $(FIRST) --out doc/plots/read_eye_tt.png \
	  --title "Read eye at the slicer input, tt, lane bench of signoff run (schematic)"

clean:
	rm -rf $(BUILD)
