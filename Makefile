# knit-slice build and test targets

PYTHON ?= python3
VENV ?= .venv
BIN := $(VENV)/bin
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all setup rules cells cells-timed primitives test signoff signoff-primitives ci clean

all: cells

$(BIN)/knit-slice: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'

setup: $(BIN)/knit-slice

rules: setup
	$(BIN)/python tools/import_rules.py

cells: setup
	$(BIN)/knit-slice cells build --all

primitives: setup
	$(BIN)/knit-slice primitives build

test: setup
	$(BIN)/python -m pytest -q

signoff-primitives: primitives
	signoff run signoff/primitives.toml

# Rebuild views under build/ only, so signoff's rebuilt check compares them with the committed ones
signoff: setup
	$(BIN)/knit-slice cells build --all --no-install
	signoff run signoff/knit_slice.toml

ci: setup
	@for stage in test cells-timed signoff-primitives signoff; do \
	    start=$$(date +%s); \
	    echo "ci: stage $$stage"; \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "ci: stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# Time the main job alone, under build/ so the committed views stay as they are
cells-timed: setup
	$(BIN)/knit-slice cells build --all --no-install

clean:
	rm -rf build
