# ---------------------------------------------------------------------------
# Makefile: layouts, schematics, sign-off and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
STAMP   := $(VENV)/.installed
STAGE   := tools/stage
SIGNOFF ?= signoff

# the tree at hand, never an installed copy, so that a patched copy runs its own code
export PYTHONPATH := $(CURDIR)

.PHONY: all lut sizes netlist study-ota study-edges study-kick transient layouts schematics check-centroid check-ring check-capratio signoff mc500 pytest pending test clean

all: signoff

# ---------------------------------------------------------------------------
# environment
# ---------------------------------------------------------------------------
$(STAMP): pyproject.toml
	@$(STAGE) venv tools/venv $(PYTHON) $(VENV)
	@touch $@

# ---------------------------------------------------------------------------
# sizing: gm/ID tables, sizes.toml and the ota netlist
# ---------------------------------------------------------------------------
JOBS ?= 2

lut: $(STAMP)
	@$(STAGE) lut $(PY) -m vibra_tiles.sizing.lut --jobs $(JOBS)

sizes: lut
	@$(STAGE) sizes $(PY) -m vibra_tiles.sizing.ota --jobs $(JOBS)

# the ota and integrator1 netlists again from sizes.toml as it stands,
# without sizing
netlist: $(STAMP)
	@$(STAGE) netlist sh -c '$(PY) -m vibra_tiles.sizing.ota --render && $(PY) -m vibra_tiles.netlist.integrator1'

# the ota's gain in ph2 against ph1 and its folding gates charged from 0 V,
# at tt, outside CI; the step at 21 corners is the sizing's own check
study-ota:
	@cd benches/study && echo "== ota_ph2_gain_tt" && ngspice -b ota_ph2_gain_tt.sp 2>&1 | grep -E '^[0-9]|^ph[12]:'
	@cd benches/study && echo "== refresh_powerup_tt" && ngspice -b refresh_powerup_tt.sp 2>&1 | grep -E '^[0-9]|^period'

# terminal voltages and rail excursions through the enable edges at 21
# corners, outside CI
study-edges: $(STAMP)
	@$(STAGE) edges $(PY) -m vibra_tiles.benches.edges --jobs $(JOBS)

# ibias and vsum at the falling edges of ph1 in the supply bench's clocked
# network at 21 corners, outside CI
study-kick: $(STAMP)
	@$(STAGE) kick $(PY) -m vibra_tiles.benches.kick --jobs $(JOBS)

# ---------------------------------------------------------------------------
# build
# ---------------------------------------------------------------------------
# the README's placement example is a signed-off cell
layouts: $(STAMP)
	@$(STAGE) layouts sh -c '$(PY) -m vibra_tiles.build layouts && $(PY) examples/demo_placement.py'

schematics: $(STAMP)
	@$(STAGE) schematics $(PY) -m vibra_tiles.build schematics

check-centroid: layouts
	@$(STAGE) centroid $(PY) -m vibra_tiles.build centroid

check-ring: layouts
	@$(STAGE) ring $(PY) -m vibra_tiles.build ring

# Ci/Cs of the reference capacitor array, extracted, against the hand value 20/6
check-capratio: layouts
	@$(STAGE) capratio sh -c '$(SIGNOFF) extract signoff/tiles.toml caps_ref && \
	    $(PY) -m vibra_tiles.checks.capratio build/extracted/caps_ref.spice \
	    --ratio IP:SP --ratio IN:SN --expect 10/3'

# the verdicts are kept, so that make test can print them again after the
# pending list; the benches' post steps run on the project's python
signoff: layouts netlist
	@mkdir -p build
	@$(STAGE) signoff-tiles bash -o pipefail -c 'PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run signoff/tiles.toml | tee build/signoff-tiles.txt'
	@$(STAGE) signoff-integrator1 bash -o pipefail -c 'PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(SIGNOFF) run signoff/integrator1.toml | tee build/signoff-integrator1.txt'

# the long transient benches of integrator1 at 21 corners, outside CI;
# JOBS cores at a time
transient: netlist
	@mkdir -p build
	@for bench in settle powerup; do \
	    $(STAGE) $$bench bash -o pipefail -c "PATH=$(CURDIR)/$(VENV)/bin:\$$PATH $(SIGNOFF) sim signoff/integrator1_transient.toml $$bench --schematic -j $(JOBS) --out build/signoff/transient-$$bench | tee build/transient-$$bench.txt" || exit 1; \
	done

# 500 mismatch samples of each matching bench, outside CI
mc500: layouts
	$(PY) -m vibra_tiles.stats pair_mc offset_mv --samples 500 --out doc/mc500.rst
	$(PY) -m vibra_tiles.stats mirror_mc ratio_err_pct --samples 500 --out doc/mc500.rst

# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
pytest: $(STAMP)
	@$(STAGE) pytest $(PY) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@grep -vE '^\s*(#|$$)' signoff/pending || echo "(empty)"

test: pytest sizes check-centroid check-ring check-capratio signoff
	@$(MAKE) --no-print-directory pending
	@echo "== verdicts of signoff run"
	@tail -n 1 build/signoff-tiles.txt
	@tail -n 1 build/signoff-integrator1.txt

clean:
	rm -rf build
