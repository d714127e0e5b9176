# ======================================================================
# Makefile  benches, sign-off and tests of dibble-ladder
# ======================================================================

CONFIG := signoff/dibble_ladder.toml
BENCH  ?= whole
CORNER ?= tt
JOBS   ?= $(shell nproc)

.PHONY: all sim signoff unit test plots clean

all: test

# ---- one bench at one corner, while designing ----------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- the whole sign-off ----------------------------------------------------
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# ---- tests -------------------------------------------------------------------
unit:
	python3 -m pytest -q tests

test: unit signoff

# ---- datasheet curves from the last sign-off run ---------------------------------
plots:
	python3 tools/plots.py

clean:
	rm -rf build spec
