# ==============================================================================
# Makefile   Benches, tests and sign-off of scopebuffer
# ==============================================================================

BENCH   ?= step
CORNER  ?= tt
JOBS    ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON  ?= python3

.PHONY: all deps gds sim poles pytest signoff pending test clean cm2-sweep plots

all: test

# tools and Python packages
deps:
	bash .ci/install

# drawn blocks, each with its own checks
LAYOUTS := core bias_tree mode_ctrl pad_network scopebuffer

gds:
	@mkdir -p build/gds
	@set -e; for cell in $(LAYOUTS); do \
	  echo "$(PYTHON) layout/$$cell.py build/gds/$$cell.gds"; \
	  $(PYTHON) layout/$$cell.py build/gds/$$cell.gds; \
	done

# one bench at one corner
sim: gds
	signoff sim signoff/scopebuffer.toml $(BENCH) --corner $(CORNER) -j $(JOBS)

# the model's poles and zeros at the crossover, at one corner
poles: gds
	signoff sim signoff/scopebuffer.toml model --corner $(CORNER)
	@sed -n '/^note: poles/,/^tcfc_pm_deg/p' build/signoff/scopebuffer.sim.model/spec/model/$(CORNER)/command.log

# measurement code
pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: gds
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

# rows and parts still open
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pending pytest signoff

clean:
	rm -rf build .pytest_cache tests/__pycache__ benches/__pycache__ model/__pycache__ scripts/__pycache__ layout/__pycache__

# loop margins against Cm2, with and without Rs (recorded in doc/design_notes.rst)
cm2-sweep:
	$(PYTHON) -m scripts.cm2_sweep $(CORNER)

# datasheet plots at tt (needs matplotlib)
plots:
	$(PYTHON) -m scripts.plots
