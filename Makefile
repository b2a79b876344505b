# ---------------------------------------------------------------------------
# Makefile: layouts, schematics, sign-off and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
STAGE   := tools/stage
SIGNOFF ?= signoff

.PHONY: all layouts schematics signoff pytest pending test clean

all: signoff

# ---------------------------------------------------------------------------
# environment
# ---------------------------------------------------------------------------
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
layouts: $(STAMP)
	@$(STAGE) layouts $(PY) -m vibra_tiles.build layouts

schematics: $(STAMP)
	@$(STAGE) schematics $(PY) -m vibra_tiles.build schematics

signoff: layouts
	@$(STAGE) signoff-tiles $(SIGNOFF) run signoff/tiles.toml

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
pytest: $(STAMP)
	@$(STAGE) pytest $(PY) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: pytest signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
