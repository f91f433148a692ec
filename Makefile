CONFIG := signoff/ldo.toml
LEAVES := ldo_ea ldo_drv ldo_buf ldo_sense ldo_caps
B ?= startup
C ?= tt
AT ?=
CELLS ?=
F ?=
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim check test layout rules signoff bench block crossings crossings-modes plan datasheet opguess clean

# the main job: power-up at the typical corner
sim: layout
	signoff sim $(CONFIG) startup --corner tt

# what CI runs
check: test layout rules signoff

test:
	python3 -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/core.py $(CELLS)

rules: layout
	python3 -m layout.rules $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES)))

signoff: layout
	signoff run $(CONFIG)
	for cell in $(LEAVES); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run signoff/crossings.toml
	signoff run signoff/mismatch.toml

# while designing: one bench or one block bench at one corner
bench:
	signoff sim $(CONFIG) $(B) --corner $(C) $(if $(AT),--at $(AT),)

block:
	bench/blocks/run $(D) $(C)

# outside CI
crossings: layout
	bench/crossings

crossings-modes: layout
	bench/crossings_modes

plan: layout
	python3 layout/plan.py --png doc/core.png

# the op benches' first guess, from a solved point at ss_cold and 50 mA; rerun after a change of
# the circuit's nodes and commit bench/opguess.sp
opguess: layout
	signoff sim $(CONFIG) opdump --corner ss_cold --out build/opguess
	python3 -m gloam.opguess build/opguess/spec/opdump/ss_cold/op_nodes.txt > build/opguess/opguess.sp
	mv build/opguess/opguess.sp bench/opguess.sp

# the datasheet's curves to doc/figures/NAME.png, all or F="psr noise"
# loadstep_model and model_* read the last finished `signoff sim $(CONFIG) model`, kept in
# build/records, so that run must have been made once at every corner
datasheet: layout
	python3 doc/figures.py $(F)

clean:
	rm -rf build
