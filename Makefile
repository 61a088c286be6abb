# ==========================================================================
# Makefile  flucap build, benches and checks
# ==========================================================================

PYTHON  ?= python3
CONFIG  := signoff/flucap.toml
CORNER  ?= tt
BLOCK   ?=
STAMP   := build/.requirements

.PHONY: help setup bench loop timing fit budget crossings layout extract datasheet check test signoff pending

CORNERS := tt ss ff
BENCHES := vco capmult pump chain ctrlmon offset buffer spur drift fit model agree budget logic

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
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

# At tt the whole transistor loop settles in CI. At ss and ff two runs stand
# for it: the settling run of the model fitted there and ten cycles of the
# transistor loop started in lock.
loop: $(STAMP)
	@$(call known_corner,$(CORNER))
	@if [ "$(CORNER)" = "tt" ]; then \
	    signoff sim $(CONFIG) loop --corner tt; \
	else \
	    signoff sim $(CONFIG) model --corner $(CORNER) && \
	    signoff sim $(CONFIG) agree --corner $(CORNER); \
	fi

timing: $(STAMP)
	signoff sim $(CONFIG) loop_timing --corner tt

fit: $(STAMP)
	@$(call known_corner,$(CORNER))
	signoff sim $(CONFIG) fit --corner $(CORNER)

# The specification names the slow corner for jitter, so budget runs there
# unless a corner is given.
BUDGET_CORNER := $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)

budget: $(STAMP)
	@$(call known_corner,$(BUDGET_CORNER))
	signoff sim $(CONFIG) budget --corner $(BUDGET_CORNER)

crossings: $(STAMP)
	$(PYTHON) benches/crossings.py

layout extract datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

signoff: $(STAMP)
	signoff run $(CONFIG)

check: test pending signoff
