# ==========================================================================
# Makefile  flucap build, benches and checks
# ==========================================================================

PYTHON  ?= python3
CONFIG  := signoff/flucap.toml
CORNER  ?= tt
BLOCK   ?=
STAMP   := build/.requirements

.PHONY: help setup bench loop timing fit budget layout extract datasheet check test signoff pending

help:
	@echo "make bench BLOCK=<bench> CORNER=<tt|ss|ff>   one block bench"
	@echo "make loop [CORNER=tt]                        whole transistor loop"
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
	@test -n "$(BLOCK)" || { echo "make bench needs BLOCK=<bench>"; exit 2; }
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER)

loop: $(STAMP)
	@if [ "$(CORNER)" != "tt" ]; then \
	    echo "make loop: only the typical corner is built; at $(CORNER) the settling model and the ten-cycle run are not built yet"; \
	    exit 1; \
	fi
	signoff sim $(CONFIG) loop --corner tt

timing: $(STAMP)
	signoff sim $(CONFIG) loop_timing --corner tt

fit budget layout extract datasheet:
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
