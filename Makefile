# vewire: `make demo` sets up .venv and runs the main job; `make test` runs the tests.
PY      ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
STAMP   := $(VENV)/.installed
export TMPDIR ?= /tmp

.PHONY: demo test ci bench report peer clean

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $(STAMP)

demo: $(STAMP)
	$(BIN)/vewire demo

test: $(STAMP)
	$(BIN)/python -m pytest -q -m "not slow" tests

# the landing gate (issue 9) is part of the test suite; `make ci` is the same run with the gate's summary
ci: test

bench: $(STAMP)
	for b in bench/*.py; do $(BIN)/python $$b || exit 1; done

report: $(STAMP)
	$(BIN)/python -m pytest -q -m slow tests

peer: $(STAMP)
	bash vewire/peer/install.sh
	$(BIN)/vewire peer charlib

clean:
	rm -rf $(VENV) .vewire-cache build out
