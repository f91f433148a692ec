# gloam-rail: build and check targets.
#   make sim                 the main job: power-up at the typical corner, prints VOUT and the figures
#   make check               what CI runs: the Python tests, then `signoff run` whole
#   make bench B=NAME C=CORNER [AT=iload=0.05,cout=22e-6]   one bench at one corner while designing
#   make block D=bench/blocks/DECK.sp C=CORNER              one block bench at one corner
#   make test                the Python tests alone
#   make layout [CELLS=ldo_ea]                              the drawn blocks, to build/gds/CELL.gds
#   make crossings           outside CI: the loop, start-up and block benches at the range crossings
CONFIG := signoff/ldo.toml
B ?= startup
C ?= tt
AT ?=
CELLS ?=
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim check test bench block layout clean

sim:
	signoff sim $(CONFIG) startup --corner tt

check: test
	signoff run $(CONFIG)

test:
	python3 -m pytest -q tests

bench:
	signoff sim $(CONFIG) $(B) --corner $(C) $(if $(AT),--at $(AT),)

block:
	bench/blocks/run $(D) $(C)

layout:
	$(PYTHON_EXE) layout/core.py $(CELLS)

.PHONY: crossings
crossings:
	bench/crossings

clean:
	rm -rf build
