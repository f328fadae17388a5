SIGNOFF ?= signoff
CONFIG := signoff/quirnel.toml
PYTHON ?= python3

.PHONY: test unit signoff typical duty crossings pending clean

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

typical:
	$(SIGNOFF) sim $(CONFIG) rx_gain --corner tt

duty:
	$(SIGNOFF) sim benches/duty.toml irr_duty --corner tt --samples 2 --at duty=0.495,0.505 --out build/duty

crossings:
	$(SIGNOFF) sim benches/crossings.toml ota_loop startup --corner ss_hot,ff_cold,ff_low_hot,ss_bcs,ff_wcs -j 2 --out build/crossings

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
