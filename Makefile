SIGNOFF ?= signoff
CONFIG := signoff/quirnel.toml
PYTHON ?= python3

.PHONY: test unit signoff typical duty pending clean

test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

typical:
	$(SIGNOFF) sim $(CONFIG) rx_gain --corner tt

duty:
	$(SIGNOFF) sim benches/duty.toml irr_duty --corner tt --samples 2 --at duty=0.495,0.505 --out build/duty

pending:
	@echo "Open items (signoff/pending):"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
