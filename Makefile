# ----------------------------------------------------------------------
# Makefile  set-up, build, tests and sign-off of alrit
# ----------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
SPEC    ?= specs/tcim.toml
SIZES   ?= sizes/tcim.toml
CONFIGS := signoff/tcim_cell.toml

.PHONY: all venv cells test signoff signoff-full latch-rows clean

all: cells

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

$(BIN)/alrit: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(BIN)/alrit

# ----------------------------------------------------------------------
# Netlists and layouts from the committed sizes
# ----------------------------------------------------------------------

SOURCES := $(SPEC) $(SIZES) $(wildcard alrit/*.py alrit/layout/*.py templates/*.j2 templates/benches/*.j2)

build/cells.stamp: $(SOURCES) $(BIN)/alrit
	$(BIN)/alrit build --spec $(SPEC) --sizes $(SIZES)
	@mkdir -p build
	touch $@

cells: venv build/cells.stamp

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: cells
	$(BIN)/python -m pytest -q tests

signoff: cells
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

signoff-full: cells
	signoff run signoff/tcim_cell_full.toml

# The release form's latch rows alone: the column bench at ss_cold over its samples
latch-rows: cells
	@mkdir -p build/latch
	$(BIN)/python -m alrit.rows signoff/tcim_cell_full.toml column_latch_ss_mc column_decode_ss_mc \
		> build/latch/latch_rows.toml
	signoff run build/latch/latch_rows.toml

clean:
	rm -rf build
