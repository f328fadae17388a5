SIGNOFF ?= signoff
CONFIG := signoff/quirnel.toml
PYTHON ?= python3

.PHONY: test unit layout extracted picture signoff typical duty bands crossings gaintrim flow pending plots clean

# The drawn cells and their extraction first, then the unit tests beside the sign-off runs, each
# command's output printed whole as it ends.
test: pending
	$(MAKE) --no-print-directory layout extracted
	$(MAKE) --no-print-directory -j 2 --output-sync=line unit signoff

unit:
	$(PYTHON) -m pytest -q tests

layout: build/layout/swbank.gds build/layout/clkgen.gds

# one run of the script draws both cells
build/layout/swbank.gds build/layout/clkgen.gds &: layout/draw.py circuits/clkgen.sp
	$(PYTHON) layout/draw.py

# The receiver benches simulate Magic's extraction with each device's fingers merged back into one.
extracted: build/extracted/swbank_merged.spice build/extracted/clkgen_merged.spice

build/extracted/%_merged.spice: build/layout/%.gds layout/merge.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

picture: doc/swbank.png doc/clkgen.png

doc/%.png: build/layout/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# More runs than cores, since the irr samples, two transients in series each, come late in the rows'
# order and would otherwise start only as the first runs end.
SIGNOFF_JOBS ?= 11

signoff: layout extracted
	$(SIGNOFF) run signoff/swbank.toml
	$(SIGNOFF) run signoff/clkgen.toml
	$(SIGNOFF) run $(CONFIG) -j $(SIGNOFF_JOBS)

typical: extracted
	$(SIGNOFF) sim $(CONFIG) rx_gain --corner tt

DUTY_JOBS ?= 4

duty: extracted
	$(SIGNOFF) sim benches/duty.toml irr_duty --corner tt --samples 2 --at duty=0.495,0.505 -j $(DUTY_JOBS) --out build/duty

# The trimmed rejection at the edges of the LO bands, at slow, where the I/Q ratios are largest.
BANDS_JOBS ?= 8

bands: extracted
	$(SIGNOFF) sim benches/bands.toml irr_top_band irr_high_band irr_mid_band irr_low_band irr_one_code --corner slow -j $(BANDS_JOBS) --out build/bands

.PHONY: crossings_rx
crossings_rx: extracted
	$(SIGNOFF) sim benches/crossings.toml rx_gain --corner ss_hot,ff_cold,ff_low_hot,ss_bcs,ff_wcs -j 3 --out build/crossings_rx

crossings: extracted
	$(SIGNOFF) sim benches/crossings.toml clkgen ota_loop bbamp_gain startup swbank_ron --corner ss_hot,ff_cold,ff_low_hot,ss_bcs,ff_wcs -j 2 --out build/crossings

# bbamp_gain's table at each corner sets the gain code inside that corner's irr_gaintrim decks.
GAIN_TABLES := build/gaintrim/bbamp_gain/spec/bbamp_gain

gaintrim: extracted
	$(SIGNOFF) sim $(CONFIG) bbamp_gain --corner tt,slow --out build/gaintrim/bbamp_gain
	status=0; for corner in tt slow; do \
		QUIRNEL_GAIN_TABLE=$(CURDIR)/$(GAIN_TABLES)/$$corner/bbamp_gain.csv \
		$(SIGNOFF) sim benches/gaintrim.toml irr_gaintrim --corner $$corner --samples 3 -j 3 --out build/gaintrim/$$corner || status=1; \
	done; exit $$status

# The datasheet's curves, from the records of the last signoff run of the receiver configuration.
plots:
	$(PYTHON) doc/plots.py build/signoff/quirnel/spec doc

# rxctl through the OpenROAD flow at the slow and fast corners, in build/flow.
flow:
	bash flow/run.sh

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
