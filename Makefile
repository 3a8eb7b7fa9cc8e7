PYTHON ?= python3
CORNER ?= tt
CORNERS := tt ss_hot ff_cold

.PHONY: all setup headers tables channels lane lane-short write test signoff plots review clean

all: headers channels

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# CORNER HEADERS FOR DESIGN-TIME DECKS
headers: $(foreach corner,$(CORNERS),build/hdr/$(corner).spice)

build/hdr/%.spice: signoff/dqslice.limits.toml dqslice/corners.py
	@mkdir -p build/hdr
	$(PYTHON) -m dqslice.corners $* > $@

# SIZING TABLES
tables: headers
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

# CHANNEL NETLISTS
channels:
	$(PYTHON) -m dqslice.channel

# LANES
lane: headers
	$(PYTHON) benches/lane.py --channel long --corner $(CORNER)

lane-short: headers
	$(PYTHON) benches/lane.py --channel short --corner $(CORNER)

write: headers
	$(PYTHON) benches/write.py --corner $(CORNER)

# TESTS AND SIGN-OFF
test: headers
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dqslice.toml

# PLOTS
plots:
	$(PYTHON) benches/channel.py --plot doc/plots/channel_loss.png
	$(PYTHON) benches/lane.py --channel long --corner tt --plot doc/plots/read_eye_tt.png

clean:
	rm -rf build
