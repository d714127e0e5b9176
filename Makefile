# ======================================================================
# Makefile  benches, sign-off and tests of dibble-ladder
# ======================================================================

CONFIG := signoff/dibble_ladder.toml
BENCH  ?= whole
CORNER ?= tt
JOBS   ?= $(shell nproc)

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
CELLS   := ladder

.PHONY: all sim signoff layout unit test plots clean

all: test

# ---- one bench at one corner, while designing ----------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- the whole sign-off ----------------------------------------------------
signoff: layout
	signoff run signoff/ladder.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

# ---- drawn cells, one klayout.db script each ---------------------------------
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py ip/%.spice
	$(KLAYOUT) $<

# ---- tests -------------------------------------------------------------------
unit:
	python3 -m pytest -q tests

test: unit signoff

# ---- datasheet curves from the last sign-off run ---------------------------------
plots:
	python3 tools/plots.py

clean:
	rm -rf build spec
