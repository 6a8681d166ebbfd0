PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

SEQ := build/seq/flarix_seq.spice
NODESET := build/seq/flarix_seq_nodeset.spice
STRESS := build/stress/gate_save.spice build/stress/powerup_save.spice
STRESS_CELLS := flarix_boost flarix_phasegen flarix_core_gate
NETLISTS := $(wildcard spice/*.spice) $(SEQ)

.PHONY: all test signoff check typical plots clean

all: $(SEQ) $(NODESET) $(STRESS)

build/seq/flarix_seq.json: rtl/flarix_seq.sv rtl/flarix_seq.ys
	mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -s rtl/flarix_seq.ys

# The cmloop bench holds the sequencer by .nodeset, at its place inside flarix_path.
$(SEQ) $(NODESET) &: build/seq/flarix_seq.json flarix/seqnet.py Makefile
	$(PYTHON) -m flarix.seqnet --json build/seq/flarix_seq.json --spice $(SEQ) --nodeset $(NODESET) --prefix xpath.xseq. --phasegen-prefix xpath.xgenerator. --boost-prefix xpath.xboost.

# Nodes whose voltages the stress measurement reads, saved by the decks that print it
build/stress/%_save.spice: benches/%.sp $(NETLISTS) flarix/stress.py
	mkdir -p build/stress
	$(PYTHON) -m flarix.stress --deck $< --netlist $(NETLISTS) --cells $(STRESS_CELLS) $(if $(filter gate,$*),--ammeters gate_probe) --out $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# The whole circuit at the typical corner
typical: all
	signoff sim signoff/flarix.toml function --corner tt

clean:
	rm -rf build

# README plots from the records of the last signoff run; needs matplotlib
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py
