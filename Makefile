# ======================================================================
# Makefile  benches, sign-off and tests of dibble-ladder
# ======================================================================

CONFIG := signoff/dibble_ladder.toml
BENCH  ?= whole
CORNER ?= tt
JOBS   ?= $(shell nproc)

.PHONY: all sim signoff test clean

all: test

# ---- one bench at one corner, while designing ----------------------------
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ---- the whole sign-off ----------------------------------------------------
signoff:
	signoff run $(CONFIG) -j $(JOBS)

# ---- tests -------------------------------------------------------------------
test: signoff

clean:
	rm -rf build spec
