# dtf5 build and sign-off

CONFIG := signoff/dtf5.toml
BENCHES := delay gd s11 corr weights fir power startup codestep reflect trim predict headroom
PYTHON := python3

.PHONY: all deps pulse test unit signoff pending $(BENCHES)

all: deps $(BENCHES)

deps:
	@command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir numpy pytest

pulse:
	$(PYTHON) benches/pulse.py

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test: deps unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
