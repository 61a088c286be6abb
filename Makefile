# ==========================================================================
# Makefile  flucap build, benches and checks
# ==========================================================================

PYTHON  ?= python3
CONFIG  := signoff/flucap.toml
CORNER  ?= tt
BLOCK   ?=
STAMP   := build/.requirements

.PHONY: help setup bench loop timing fit budget crossings cold-phases layout extract layout-plots flow datasheet check test signoff pending

CORNERS := tt ss ff
BENCHES := vco capmult pump chain ctrlmon offset buffer spur drift fit model agree budget logic top
DRAWN   := chargepump capmult

# The layout scripts need the klayout module, which $PYTHON_EXE has.
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

# A corner or bench that the configuration does not know stops the target
# with a plain message before signoff is started.
known_corner = case " $(CORNERS) " in *" $(1) "*) ;; *) echo "unknown corner '$(1)': use one of $(CORNERS)"; exit 2;; esac
known_bench  = case " $(BENCHES) " in *" $(1) "*) ;; *) echo "unknown bench '$(1)': use one of $(BENCHES)"; exit 2;; esac

help:
	@echo "make bench BLOCK=<bench> CORNER=<tt|ss|ff>   one bench: $(BENCHES)"
	@echo "make loop [CORNER=tt]                        whole transistor loop at tt; model and ten transistor cycles at ss, ff"
	@echo "make fit [CORNER=tt]                         block benches and the fit of the model"
	@echo "make budget [CORNER=ss]                      noise budget, random jitter estimate"
	@echo "make crossings                               block benches at the crossings (outside CI)"
	@echo "make cold-phases CORNER=<tt|ss|ff>           model cold start from eight reference phases (outside CI)"
	@echo "make layout extract                          drawn blocks to build/layout, extraction to build/extracted"
	@echo "make layout-plots                            doc/layout_<block>.png from the drawn blocks"
	@echo "make flow                                    stock OpenROAD flow on the controller, into build/flow"
	@echo "make datasheet                               doc/datasheet.md from the last signoff run"
	@echo "make check                                   pytest, then signoff run"

# --------------------------------------------------------------------------
# Set-up
# --------------------------------------------------------------------------

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

# --------------------------------------------------------------------------
# Benches
# --------------------------------------------------------------------------

bench: $(STAMP)
	@test -n "$(BLOCK)" || { echo "make bench needs BLOCK=<bench>: one of $(BENCHES)"; exit 2; }
	@$(call known_bench,$(BLOCK))
	@$(call known_corner,$(CORNER))
	@$(MAKE) --no-print-directory extract
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# At tt the whole transistor loop settles in CI. At ss and ff two runs stand
# for it: the settling run of the model fitted there and ten cycles of the
# transistor loop started in lock.
loop: $(STAMP)
	@$(call known_corner,$(CORNER))
	@$(MAKE) --no-print-directory extract
	@if [ "$(CORNER)" = "tt" ]; then \
	    signoff sim $(CONFIG) loop --corner tt; \
	else \
	    signoff sim $(CONFIG) model --corner $(CORNER) && \
	    signoff sim $(CONFIG) agree --corner $(CORNER); \
	fi

timing: $(STAMP)
	@$(MAKE) --no-print-directory extract
	signoff sim $(CONFIG) loop_timing --corner tt

fit: $(STAMP)
	@$(call known_corner,$(CORNER))
	@$(MAKE) --no-print-directory extract
	signoff sim $(CONFIG) fit --corner $(CORNER)

# The specification names the slow corner for jitter, so budget runs there
# unless a corner is given.
BUDGET_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

budget: $(STAMP)
	@$(call known_corner,$(BUDGET_CORNER))
	@$(MAKE) --no-print-directory extract
	signoff sim $(CONFIG) budget --corner $(BUDGET_CORNER)

crossings: $(STAMP)
	@$(MAKE) --no-print-directory extract
	$(PYTHON) benches/crossings.py

# The model's cold start from eight reference phases at 3.90 and 4.10 GHz
cold-phases: $(STAMP)
	@$(call known_corner,$(CORNER))
	@$(MAKE) --no-print-directory extract
	$(PYTHON) benches/cold_start_phases.py --corner $(CORNER)

# --------------------------------------------------------------------------
# Drawn blocks
# --------------------------------------------------------------------------

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/shapes.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "make layout: set PYTHON_EXE (or KLAYOUT_PYTHON) to a Python with the klayout module"; exit 2; }
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) $<

# Magic's netlist has a transistor for every drawn gate. The benches simulate
# a copy with the parallel ones merged, as the schematic writes them
# (build/extracted/merged); -D merged= makes signoff write Magic's own.
extract: $(DRAWN:%=build/extracted/merged/%.spice)

build/extracted/merged/%.spice: build/layout/%.gds cells/%.spice signoff/%.toml flucap/extraction.py
	@mkdir -p build/extracted/merged
	signoff extract -D merged= --out build/signoff/$*.extract signoff/$*.toml $*
	$(PYTHON) -m flucap.extraction build/extracted/$*.spice $@

layout-plots: layout
	@for cell in $(DRAWN); do $(KLAYOUT_PYTHON) doc/layout_plot.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

# The stock OpenROAD flow on the controller, into build/flow
flow: $(STAMP)
	signoff sim $(CONFIG) flow

# doc/datasheet.md from the last signoff run of each configuration
datasheet:
	$(PYTHON) -m flucap.datasheet --signoff build/signoff --out doc/datasheet.md

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

# The whole loop is in flucap.toml and starts first; the two drawn blocks'
# own configurations follow. Each run folder keeps the commit it ran on,
# which the datasheet names.
signoff: $(STAMP) extract
	@status=0; \
	for config in $(CONFIG) $(DRAWN:%=signoff/%.toml); do \
	    signoff run $$config || status=1; \
	    name=$$(basename $$config .toml); \
	    if [ -d build/signoff/$$name ]; then git rev-parse HEAD > build/signoff/$$name/commit || status=1; fi; \
	done; \
	exit $$status

check: test pending signoff
