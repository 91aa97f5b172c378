# dtf5 build and sign-off

CONFIG := signoff/dtf5.toml
BENCHES := delay gd s11 corr weights fir power startup codestep reflect trim predict headroom model testmode
DECODER_BENCHES := logic flow
PYTHON := python3
JOBS ?= $(shell nproc)

.PHONY: all deps layout drops tapcore-rc pulse test unit signoff pending crossed crossed-runs model-records datasheet datasheet-runs $(BENCHES) $(DECODER_BENCHES)

# Run every testbench at tt in one sign-off session, which spreads the runs over the cores,
# then the decoder's benches, which take no corner
all: deps layout
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim/tt && \
	signoff sim $(CONFIG) $(DECODER_BENCHES) -j $(JOBS) --out build/sim/decoder; \
	status=$$?; echo "make: every testbench ran in $$(( $$(date +%s) - start )) s on $(JOBS) cores"; exit $$status

deps:
	@command -v patch >/dev/null || (apt-get update -qq && apt-get install -y -qq patch)
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir numpy pytest

layout:
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir klayout
	$(PYTHON) layout/dtf_tapcore.py
	$(PYTHON) layout/drops.py build/gds/dtf_tapcore_paths.json

# The drawn core's wiring drop table, committed with the layout script that it is computed from
drops: layout
	$(PYTHON) layout/drops.py build/gds/dtf_tapcore_paths.json --out doc/dtf_tapcore_drops.rst \
		--note "Regenerate it with make drops."

# The drawn core with wiring resistance, outside CI, which extracts capacitance only
RC_CONFIG := benches/tapcore_rc.toml
RC_CORNERS := tt,slow_cold,fast_hot

tapcore-rc: layout
	signoff sim $(RC_CONFIG) core core_dc --corner $(RC_CORNERS) -j 2 --out build/tapcore_rc

pulse:
	$(PYTHON) benches/pulse.py

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner tt

# The decoder's benches take no corner
$(DECODER_BENCHES):
	signoff sim $(CONFIG) $@

test: deps layout unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "  none"

# Crossed corners, outside CI
CROSSED_CONFIG := benches/crossed.toml
CROSSED_CORNERS := ss_cold_bcs ff_low_bcs ff_low_wcs sf fs
CROSSED_BENCHES := startup codestep reflect gd fir s11 delay headroom
CROSSED_JOBS := 3
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)/$(corner)/seconds))

crossed:
	rm -rf $(dir $(CROSSED_RUNS))
	$(MAKE) --no-print-directory -j $(CROSSED_JOBS) crossed-runs
	$(PYTHON) benches/crossed.py build/crossed --benches $(CROSSED_BENCHES) --corners $(CROSSED_CORNERS) --printed term_code \
		--commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches || echo -modified)

crossed-runs: $(CROSSED_RUNS)

# Time each run and keep its status. signoff empties the folder first, so its output goes beside it.
build/crossed/%/seconds:
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossed: $$bench at $$corner"; \
	start=$$(date +%s.%N); \
	signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner -j 1 --out $(@D) > $(@D).log 2>&1; \
	status=$$?; \
	echo $$status > $(@D)/status; \
	awk "BEGIN { printf \"%.1f\\n\", $$(date +%s.%N) - $$start }" > $@; \
	echo "crossed: $$bench at $$corner done in $$(cat $@) s, exit $$status"

# Model records, outside CI
RECORDS_CONFIG := benches/records.toml
RECORDS_CORNERS := tt slow_cold fast_hot

# signoff empties its output folder first, so each corner's log and exit status go beside it
model-records:
	rm -rf build/records
	@mkdir -p build/records
	@for corner in $(RECORDS_CORNERS); do \
	  echo "model records: $$corner"; \
	  signoff sim $(RECORDS_CONFIG) model_records --corner $$corner -j 1 --out build/records/$$corner \
	    > build/records/$$corner.log 2>&1; \
	  echo $$? > build/records/$$corner.status; \
	  echo "model records: $$corner done, exit $$(cat build/records/$$corner.status)"; \
	done
	$(PYTHON) benches/model_records.py --collect build/records --corners $(RECORDS_CORNERS) --out doc/model_records.txt \
		--commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells benches model || echo -modified)

# Datasheet runs and curves, outside CI. The extracted figures come from a whole sign-off run
# of the same commit (build/signoff/dtf5), the schematic ones from a run with every block at
# schematic.
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_BENCHES := delay gd s11 corr weights fir power startup codestep reflect trim predict headroom model testmode
# The commit whose runs made the records; give RUN_COMMIT when the runs were made in another clone
RUN_COMMIT ?= $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells benches model rtl || echo -modified)
DATASHEET_NOTE = $(RUN_COMMIT)

# The codestep bench probes nets of the extracted tap 1, so it gives no figure at schematic
# and that run exits 1. The tables show it as no figure, so the target goes on.
datasheet-runs:
	-signoff sim --schematic --out build/datasheet/schematic $(DATASHEET_CONFIG) $(DATASHEET_BENCHES)
	signoff sim --out build/datasheet/tail -j 3 $(DATASHEET_CONFIG) tail headroom_sweep reflect_sweep --corner tt,slow_cold,fast_hot
	signoff sim --out build/datasheet/factors -j 3 $(DATASHEET_CONFIG) trim_factors --corner tt,slow_cold,fast_hot

datasheet:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py build/signoff/dtf5/spec --tail build/datasheet/tail/spec --note "records of commit $(DATASHEET_NOTE)"
	$(PYTHON) doc/tables.py --note "Schematic: \`signoff sim --schematic\` of commit $(DATASHEET_NOTE). Extracted tap 1: \`signoff run signoff/dtf5.toml\` of the same commit. Model: the model bench of that run." \
		datasheet build/datasheet/schematic/spec build/signoff/dtf5/spec
	$(PYTHON) doc/tables.py --note "From \`signoff sim benches/datasheet.toml trim_factors\` of commit $(DATASHEET_NOTE), on each corner's models without mismatch. Every code that the mismatch samples of the trim and reflect benches read in \`signoff run signoff/dtf5.toml\` of the same commit is among the tabled codes." \
		factors build/datasheet/factors/spec build/signoff/dtf5/spec
	$(PYTHON) doc/tables.py --note "From \`signoff run signoff/dtf5.toml\` of commit $(DATASHEET_NOTE)." readme build/signoff/dtf5
