CONFIG := signoff/ldo.toml
LEAVES := ldo_ea ldo_drv ldo_buf ldo_sense ldo_caps
B ?= startup
C ?= tt
AT ?=
CELLS ?=
F ?=
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: sim deps check test layout rules signoff bench block crossings crossings-modes plan datasheet opguess benchtime clean

# the main job: power-up at the typical corner
sim: deps layout
	signoff sim $(CONFIG) startup --corner tt

# what the benches, the rule script and the layout script import
deps:
	python3 -m pip install --quiet --root-user-action=ignore numpy scipy gdstk matplotlib
	$(PYTHON_EXE) -m pip install --quiet --root-user-action=ignore gdstk

# what CI runs
check: test layout rules signoff

test:
	python3 -m pytest -q tests

layout:
	$(PYTHON_EXE) layout/core.py $(CELLS)

rules: layout
	python3 -m layout.rules $(addprefix build/gds/,$(addsuffix .gds,$(LEAVES)))

CONFIGS := $(CONFIG) $(addprefix signoff/,$(addsuffix .toml,$(LEAVES))) signoff/crossings.toml signoff/mismatch.toml

signoff: layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# while designing: one bench or one block bench at one corner
bench:
	signoff sim $(CONFIG) $(B) --corner $(C) $(if $(AT),--at $(AT),)

block:
	bench/blocks/run $(D) $(C)

# outside CI
crossings: layout
	bench/crossings

crossings-modes: layout
	bench/crossings_modes > build/crossings_modes.toml
	signoff run build/crossings_modes.toml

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
# build/records, so that run must have been made once at every corner with GLOAM_MODEL_DATASHEET=1
# in the environment, which adds the transistors' margins, noise and PSR that CI leaves out
datasheet: layout
	python3 doc/figures.py $(F)

# outside CI: each bench's CPU time over its points in a whole run of CI's configurations, to
# doc/bench_time.rst; commit it with the change that it measures
benchtime: layout
	status=0; python3 -m gloam.benchtime run $(CONFIGS) || status=$$?; \
	python3 -m gloam.benchtime table > doc/bench_time.rst && exit $$status

clean:
	rm -rf build
