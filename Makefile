CORNER ?= tt
CORNERS := tt ss_hot ff_cold

.PHONY: all setup headers tables channels test-cases lane write blocks rtl layout layout-plot test plots review \
	review-r4 review-r4-dqs review-r9 review-r10 review-rtt66 review-kick eq-ac eqjit eq-pulse ser8-dcd crossed \
	datasheet sweep-vref sweep-dqs sweeps flow clean

all: headers channels

# PYTHON ENVIRONMENT
# The packages go into a venv made from the first python3 on PATH, because a system Python refuses pip
# (PEP 668). The venv leads PATH in every recipe so that the benches signoff starts run its python3.
# Its copy of requirements.txt marks what is installed, so pip runs again only when that file changes.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

setup: $(VENV)/requirements.txt

# Without its own python3 the venv is skipped on PATH, so python3 below is the caller's.
$(VENV)/requirements.txt: requirements.txt
	test -x $(PYTHON) || python3 -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# every target that runs Python
tables channels test-cases lane write blocks rtl flow layout layout-plot test review-r4 review-r4-dqs \
	review-r9 review-r10 review-rtt66 review-kick sweep-vref sweep-dqs sweeps eq-ac eqjit eq-pulse crossed \
	plots datasheet: setup

# CORNER HEADERS FOR DESIGN-TIME DECKS
headers: $(foreach corner,$(CORNERS),build/hdr/$(corner).spice)

build/hdr/%.spice: signoff/dqslice.limits.toml dqslice/corners.py | $(VENV)/requirements.txt
	@mkdir -p build/hdr
	$(PYTHON) -m dqslice.corners $* > $@

# SIZING TABLES
tables: headers
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# CHANNEL NETLISTS
channels:
	$(PYTHON) -m dqslice.channel

test-cases:
	$(PYTHON) -m dqslice.channel --cases

# BOTH READ LANES
# LONG_CHANNEL or SHORT_CHANNEL names a board's netlist that takes the place of that channel in the
# block runs, the model, the training and the lane: one subcircuit of any name, DRAM port first
LONG_CHANNEL ?=
SHORT_CHANNEL ?=
# The lane takes the eq's extraction from its layout, as signoff does.
lane: setup headers channels layout
	signoff extract signoff/dqslice.toml eq
	$(PYTHON) benches/lane.py --corner $(CORNER) --extracted-eq build/extracted/eq.spice \
		$(if $(LONG_CHANNEL),--long-channel $(abspath $(LONG_CHANNEL))) \
		$(if $(SHORT_CHANNEL),--short-channel $(abspath $(SHORT_CHANNEL)))

write: setup headers channels
	$(PYTHON) benches/write.py --corner $(CORNER)

# BLOCK RUNS WITH THE MODEL, AND THE LOGIC AROUND IT
blocks: setup headers channels
	$(PYTHON) benches/blocks.py --corner $(CORNER)

rtl: setup
	$(PYTHON) benches/rtl.py

# THE LOGIC THROUGH THE STOCK OPENROAD FLOW (signoff bench flow)
flow: setup
	$(PYTHON) benches/flow.py --folder build/flow

# EQUALISER LAYOUT (signoff/eq.toml)
layout:
	$(PYTHON) layout/eq.py

layout-plot:
	$(PYTHON) layout/eq.py --plot doc/plots/eq_layout.png

# TESTS AND SIGN-OFF
test: setup headers channels layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/eq.toml
	signoff run signoff/dqslice.toml

# REVIEW RUNS (results in doc/review_runs)
review: review-r4 review-r4-dqs review-r9 review-r10 review-rtt66

review-r4: headers
	@for corner in $(CORNERS); do $(PYTHON) benches/eq_range.py --corner $$corner || exit 1; done

# dqs_rx over its input common mode, driven and loaded as in the slice (record in doc/review_runs/dqs_rx_range.md)
review-r4-dqs: headers
	@mkdir -p build/dqs_rx_range
	@status=0; for corner in $(CORNERS); do \
		$(PYTHON) benches/dqs_rx_range.py --corner $$corner --folder build/dqs_rx_range/$$corner \
			> build/dqs_rx_range/$$corner.log || status=1; \
		cat build/dqs_rx_range/$$corner.log; \
	done; exit $$status

review-r9: headers channels
	$(PYTHON) benches/preroll_check.py --corner ss_hot

review-r10: headers
	$(PYTHON) benches/eq_stability.py --corner ff_cold

# both lanes at ss_hot with the termination trimmed to 66 ohm (record in doc/review_runs/rtt_66.md)
review-rtt66: headers channels
	@mkdir -p build/lane
	$(PYTHON) benches/lane.py --corner ss_hot --zq-ohm 264 --folder build/lane/ss_hot_rtt66 \
		> build/lane/ss_hot_rtt66.log
	@grep -E "^(zq_ohm|pu_trim|pd_trim|errors|bits|eye_mv|eye_ui|short_errors|short_bits|short_eye_mv|short_eye_ui|cpu_s) =" \
		build/lane/ss_hot_rtt66.log

# the read path at ss_hot on PRBS7 with its slicers held still and clocked at three phases
# (record in doc/review_runs/slicer_kickback.md)
review-kick: headers channels
	@mkdir -p build/kick_read
	$(PYTHON) benches/kick_read.py --corner ss_hot --folder build/kick_read > build/kick_read/ss_hot.log
	@cat build/kick_read/ss_hot.log

# READ LANE SWEEPS OVER VREF AND DQS CODES (records in doc/review_runs/sweep_vref.md and sweep_dqs.md)
# The long lane with the extracted eq at each code, SWEEP_JOBS lanes at once. ZQ, the block runs and
# training run once in build/sweep/CORNER and are reused while the netlists and the lane code hold.
# These targets default to ss_hot unless CORNER is given.
SWEEP_CORNER := $(if $(filter file,$(origin CORNER)),ss_hot,$(CORNER))
SWEEP_JOBS ?= 4
SWEEP = $(PYTHON) benches/lane_sweep.py --corner $(SWEEP_CORNER) --jobs $(SWEEP_JOBS)

sweep-vref: setup headers channels layout
	signoff extract signoff/dqslice.toml eq
	$(SWEEP) --sweep vref

sweep-dqs: setup headers channels layout
	signoff extract signoff/dqslice.toml eq
	$(SWEEP) --sweep dqs

sweeps: setup headers channels layout
	signoff extract signoff/dqslice.toml eq
	$(SWEEP) --sweep dqs --sweep vref

# EQ BENCHES (signoff benches eq_ac and eqjit)
eq-ac:
	@for corner in $(CORNERS); do \
		mkdir -p build/eq_ac/$$corner; \
		$(PYTHON) benches/eq_ac.py --corner $$corner --table build/eq_ac/$$corner/table.md || exit 1; \
	done

eqjit: channels
	$(PYTHON) benches/eqjit.py --corner $(CORNER)

eq-pulse: headers
	$(PYTHON) benches/eq_pulse.py

# ser8 into the real predrv and legs, at each corner (record in doc/review_runs/ser8_dcd.md)
ser8-dcd: headers
	@for corner in $(CORNERS); do \
		mkdir -p build/ser8/$$corner; \
		sed "s|build/hdr/tt.spice|build/hdr/$$corner.spice|" benches/ser8_tran.sp > build/ser8/$$corner/ser8_tran.sp; \
		printf 'set num_threads=1\n' > build/ser8/$$corner/.spiceinit; \
		ngspice -b build/ser8/$$corner/ser8_tran.sp > build/ser8/$$corner/ser8_tran.log 2>&1 || exit 1; \
		if grep -qiE "^error|aborted|timestep too small" build/ser8/$$corner/ser8_tran.log; then exit 1; fi; \
		echo "== $$corner"; grep -E "^(pw_|dcd|gbps|delay|power|setup|hold|div4)" build/ser8/$$corner/ser8_tran.log || exit 1; \
	done

# CROSSED CORNERS (record in doc/review_runs/crossed_corners.md)
# The shortest bench of each block at the crossings of dqslice/corners.py, three runs at once.
# The eq benches take the eq's extraction from its layout, as signoff does.
crossed: layout
	signoff extract signoff/dqslice.toml eq
	$(PYTHON) benches/crossed.py --jobs 3 --extracted-eq build/extracted/eq.spice

# PLOTS
plots:
	$(PYTHON) benches/channel.py --plot doc/plots/channel_loss.png
	$(PYTHON) benches/lane.py --corner tt --plot doc/plots/read_eye_tt.png \
		--plot-training doc/plots/training_tt.png
	$(PYTHON) benches/write.py --corner tt --plot doc/plots/write_eye_tt.png

# DATASHEET FROM A SIGNOFF RUN'S FIGURES
# WRITE_ENERGY names the build folder of another run when the write bench of DATASHEET_BUILD printed no energy_pj
DATASHEET_BUILD ?= build/signoff
WRITE_ENERGY ?=
datasheet:
	$(PYTHON) -m dqslice.datasheet --build $(DATASHEET_BUILD) --out doc/datasheet.md --plots doc/plots \
		$(if $(COMMIT),--commit $(COMMIT)) $(if $(WRITE_ENERGY),--write-energy $(WRITE_ENERGY)) \
		$(if $(WRITE_COMMIT),--write-commit $(WRITE_COMMIT))

clean:
	rm -rf build
