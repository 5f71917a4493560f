# knit-slice build and test targets

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV ?= .venv
BIN := $(VENV)/bin
CI_STAGES := setup cells-timed test char-timed block baseline signoff-primitives signoff-library
VERDICT := build/ci/knit_slice.signoff
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all setup rules cells cells-timed extracted char char-timed primitives test block baseline signoff signoff-library signoff-primitives ci clean

all: cells

# Pick the Python that pyproject.toml allows, or the one PYTHON names, and refresh the venv when it does not match
setup:
	@python3 tools/setup_venv.py --venv '$(VENV)' $(if $(PYTHON),--python '$(PYTHON)')

rules: setup
	$(BIN)/python tools/import_rules.py

cells: setup
	$(BIN)/knit-slice cells build --all

# Characterise every cell at the locked corners and install Liberty, Verilog and datasheets
char: cells
	$(BIN)/knit-slice char

primitives: setup
	$(BIN)/knit-slice primitives build

# Some tests measure the extracted cells, so extract them first
test: extracted
	$(BIN)/python -m pytest -q

extracted: cells-timed
	signoff extract signoff/knit_slice.toml

signoff-primitives: primitives
	signoff run signoff/primitives.toml

# Place and route the block of row cells for signoff's routed check, then simulate its netlist
block: cells-timed
	@start=$$(date +%s); \
	flow/run.sh block && \
	$(BIN)/python flow/block/check_netlist.py; \
	status=$$?; \
	echo "block: took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Take the kit-cell multiplier through the same flow, measure it and the cells, and write the comparison under build/
baseline: cells-timed
	@start=$$(date +%s); \
	flow/run.sh baseline && \
	flow/baseline/measure.sh && \
	$(BIN)/python studies/baseline_energy.py --results build/flow/baseline/results/ihp-sg13g2/baseline/base && \
	$(BIN)/python studies/cell_compare.py && \
	$(BIN)/python studies/comparison.py; \
	status=$$?; \
	echo "baseline: took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# Rebuild views under build/ only, so signoff's rebuilt check compares them with the committed ones
signoff: cells-timed char-timed block baseline signoff-library

signoff-library:
	@mkdir -p $(dir $(VERDICT))
	signoff run signoff/knit_slice.toml 2>&1 | tee $(VERDICT)

# Stop at the first stage that fails, then end on the pending list and the library's verdict.
# CI_STARTED, when set, is the start of the whole run in seconds since the epoch.
ci:
	@rm -rf $(dir $(VERDICT)); \
	started=$${CI_STARTED:-$$(date +%s)}; \
	failed=; \
	for stage in $(CI_STAGES); do \
	    start=$$(date +%s); \
	    echo "ci: stage $$stage"; \
	    if ! $(MAKE) --no-print-directory $$stage; then \
	        failed=$$stage; \
	        echo "ci: stage $$stage failed after $$(( $$(date +%s) - start )) s"; \
	        break; \
	    fi; \
	    echo "ci: stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done; \
	status=$${failed:+1}; \
	echo "ci: whole run took $$(( $$(date +%s) - started )) s"; \
	echo; \
	echo "ci: open items in signoff/pending"; \
	cat signoff/pending || status=1; \
	echo; \
	last=$$(tail -n 1 $(VERDICT) 2>/dev/null); \
	case "$$last" in \
	    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) echo "$$last" ;; \
	    "SIGNOFF "*) status=1; echo "$$last" ;; \
	    *) status=1; \
	       if [ -f $(VERDICT) ]; then echo "ci: knit_slice has no verdict, because signoff run ended without a SIGNOFF line"; \
	       elif [ -n "$$failed" ]; then echo "ci: knit_slice has no verdict, because stage $$failed failed"; \
	       else echo "ci: knit_slice has no verdict, because signoff run left no output"; fi ;; \
	esac; \
	exit $${status:-0}

# Time the main jobs alone, under build/ so the committed views stay as they are
cells-timed: setup
	$(BIN)/knit-slice cells build --all --no-install

char-timed: setup
	$(BIN)/knit-slice char --no-install

clean:
	rm -rf build
