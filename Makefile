# dtf5 build and sign-off

CONFIG := signoff/dtf5.toml
BENCHES := delay gd s11 corr fir power startup codestep reflect trim predict
PYTHON := python3

.PHONY: all deps layout pulse test unit signoff pending $(BENCHES)

all: deps layout $(BENCHES)

deps:
	@command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir numpy pytest

layout:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir klayout
	$(PYTHON) layout/dtf_tapcore.py

pulse:
	$(PYTHON) benches/pulse.py

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

test: deps layout unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
