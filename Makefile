PYTHON ?= python3
CONFIG := signoff/dq.toml
BUILD := build

.PHONY: all channel generated test model lane logic lint synth flow signoff crossed wires2x line-samples plots clean

all: channel

# BENCH MODELS
channel: $(BUILD)/tb/channel_10db.sp

$(BUILD)/tb/channel_10db.sp: tb/channel.py
	$(PYTHON) tb/channel.py --out-dir $(BUILD)/tb

# GENERATED CIRCUITS (committed; remade by hand)
generated:
	$(PYTHON) circuits/vref_dac.py > circuits/vref_dac.sp
	$(PYTHON) circuits/zq_cal.py > circuits/zq_cal.sp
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

# LAYOUT OF THE LOGIC (the flow bench of the sign-off runs the same script)
PYTHON_EXE ?= python3

synth:
	$(PYTHON) flow/flow.py --synth-only --out $(BUILD)/synth --cores 1

flow:
	$(PYTHON) flow/flow.py --out $(BUILD)/flow
	$(PYTHON_EXE) flow/plot_layout.py --run $(BUILD)/flow --out doc/plots/flow_layout.png

# SWEEPS (outside CI, recorded in the datasheet)
# make wires2x WIRE1="build/signoff/dq.sim.model_ss" takes wire = 1 runs from earlier signoff sim folders
WORKERS ?= 2

crossed:
	$(PYTHON) tb/sweep.py crossed --workers $(WORKERS)

wires2x: all
	$(PYTHON) tb/sweep.py wires2x --workers $(WORKERS) $(if $(WIRE1),--wire1 $(WIRE1))

# 40 sampled delay lines at each corner over every code, written to build/sweep/line_samples.txt
line-samples: all
	$(PYTHON) tb/sweep.py line-samples --workers $(WORKERS)

# PLOTS (committed PNGs, remade by hand from a signoff run folder)
RUN ?= build/signoff/dq
plots: all
	$(PYTHON) tb/plot_channel.py --out doc/plots/channel_loss.png
	$(PYTHON) tb/plot_eye.py $(RUN)/spec/lane/ss --out doc/plots/read_eye_ss.png
	$(PYTHON) tb/plot_margin.py $(RUN)/spec/model/ss --out doc/plots/read_bathtub_ss.png
	$(PYTHON) tb/plot_training.py $(RUN)/spec/model/ss --out doc/plots/read_training_ss.png
	$(PYTHON) tb/plot_delay.py $(RUN)/spec/delay/tt $(RUN)/spec/delay/ss $(RUN)/spec/delay/ff \
	  --out doc/plots/strobe_delay.png

clean:
	rm -rf $(BUILD)
