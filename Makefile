PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

SEQ := build/seq/flarix_seq.spice
NODESET := build/seq/flarix_seq_nodeset.spice
# The routed sequencer: the stock flow's final netlist and GDS, and Magic's extraction as signoff names it
FLOW_FINAL := build/flow/results/sky130hd/flarix_seq/base
SEQ_FINAL := build/seq/flarix_seq_final.v
SEQ_GDS := build/seq/flarix_seq.gds
SEQ_EXTRACTED := build/extracted/flarix_seq.spice
LIBERTY_TT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/flarix_core.gds
STRESS := build/stress/gate_save.spice build/stress/powerup_save.spice
RAIL := build/rail/powerup_save.spice build/rail/railramp_save.spice
# The rail's node in each deck that reads its wells
RAIL_NODE_powerup := xdut.xpath.rail
RAIL_NODE_railramp := rail
# The gate bench holds lone switches, the powerup bench the whole core.
STRESS_CELLS_gate := flarix_boost flarix_phasegen flarix_core_gate
STRESS_CELLS_powerup := flarix_boost flarix_phasegen flarix_core
NETLISTS := $(wildcard spice/*.spice) $(SEQ)

.PHONY: all test signoff check typical plots clean layout layout-plot crossings logic flow model model-sweep model-sweep-1mhz datasheet second-channel

all: $(SEQ) $(NODESET) $(SEQ_GDS) $(STRESS) $(RAIL) build/seq/flarix_seq.v model

build/seq/flarix_seq.json build/seq/flarix_seq.v &: rtl/flarix_seq.sv rtl/flarix_seq.ys
	mkdir -p build/seq
	yosys -q -l build/seq/yosys.log -s rtl/flarix_seq.ys

# Stock OpenROAD flow of the sequencer, outputs and logs in build/flow. The flow bench runs it again.
$(FLOW_FINAL)/6_final.v $(FLOW_FINAL)/6_final.gds &: build/seq/flarix_seq.v flow/config.mk flow/constraint.sdc flow/post_cts.tcl flarix/flow.py
	$(PYTHON) -m flarix.flow

$(SEQ_FINAL): $(FLOW_FINAL)/6_final.v
	mkdir -p build/seq
	cp $< $@

build/seq/flarix_seq_final.json: $(SEQ_FINAL)
	yosys -q -p "read_liberty -lib $(LIBERTY_TT); read_verilog $<; hierarchy -check -top flarix_seq; write_json $@"

# Pin shapes drawn in metal, so that Magic finds each port on its net
$(SEQ_GDS): $(FLOW_FINAL)/6_final.gds flarix/flow.py
	$(PYTHON) -m flarix.flow --layout $< $@

# The routed sequencer in kit cells, which LVS compares with the layout. Its cells keep the names of
# the synthesised netlist's, so that the extraction names each flop's nodes after them.
$(SEQ): build/seq/flarix_seq_final.json flarix/seqnet.py
	$(PYTHON) -m flarix.seqnet --json $< --spice $@

$(SEQ_EXTRACTED): $(SEQ) $(SEQ_GDS) signoff/flarix_seq.toml
	signoff extract signoff/flarix_seq.toml flarix_seq
	test -s $@

# The cmloop bench holds the sequencer by .nodeset, at its place inside flarix_path, on the flops' nodes
# as the extraction names them.
$(NODESET): $(SEQ_EXTRACTED) build/seq/flarix_seq_final.json flarix/seqnet.py
	$(PYTHON) -m flarix.seqnet --json build/seq/flarix_seq_final.json --nodeset $@ --extracted $(SEQ_EXTRACTED) --prefix xpath.xseq. --phasegen-prefix xpath.xgenerator. --boost-prefix xpath.xboost.

# Nodes whose voltages the stress measurement reads, saved by the decks that print it
build/stress/%_save.spice: benches/%.sp $(NETLISTS) flarix/stress.py
	mkdir -p build/stress
	$(PYTHON) -m flarix.stress --deck $< --netlist $(NETLISTS) --cells $(STRESS_CELLS_$*) $(if $(filter gate,$*),--ammeters gate_probe) --out $@

# Nodes of the transistors whose body is the boosted rail
build/rail/%_save.spice: benches/%.sp $(NETLISTS) flarix/rail.py flarix/stress.py
	mkdir -p build/rail
	$(PYTHON) -m flarix.rail --deck $< --netlist $(NETLISTS) --cells flarix_boost flarix_phasegen --rail $(RAIL_NODE_$*) --out $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all $(LAYOUT)
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

# Real-number model, compiled with lossless parameters; the model bench compiles it again at each corner
MODEL_SOURCES := model/flarix_model.sv model/flarix_model_tb.sv

model: build/model/ideal/flarix_model.vvp

build/model/ideal/flarix_model.vvp: $(MODEL_SOURCES) flarix/model.py
	$(PYTHON) -m flarix.model ideal build/model/ideal

# The model's response from 100 kHz to 50 MHz at the parameters of a model bench run at tt, outside CI.
# The default record is that of `signoff sim signoff/flarix.toml model --corner tt`, which the next signoff sim
# of that bench empties, and the sweep fails on a record of another corner.
MODEL_RECORD ?= build/signoff/flarix.sim.model/spec/model/tt/model_record.json

model-sweep: model
	$(PYTHON) -m flarix.model sweep --record $(MODEL_RECORD) --corner tt --out doc/model_response_tt.txt

# The model's response in the 1 MHz channel from the same record, outside CI
MODEL_SWEEP_1MHZ ?= build/model/model_response_1mhz_tt.txt
model-sweep-1mhz: model
	$(PYTHON) -m flarix.model sweep --record $(MODEL_RECORD) --corner tt --bw 1 --out $(MODEL_SWEEP_1MHZ)

# Every row of the 1 MHz channel at the three corners, outside CI, HD3 at tt and ss_cold and the supply
# current at tt. Each bench runs its corners one after another, so `make -j2 second-channel` runs two
# benches at a time. The table of figures, with the run behind each, is written to SECOND_CHANNEL_RECORD,
# failures too, and the target fails if any figure is missing.
SECOND_CHANNEL_RECORD ?= records/second_channel.md
SECOND_CHANNEL_CORNERS := tt ss_cold ff_hot
SECOND_CHANNEL_BENCHES := response_1mhz trim_1mhz powerup_1mhz modechange

second-channel: $(addprefix second-channel-,$(SECOND_CHANNEL_BENCHES))
	$(PYTHON) -m flarix.second_channel table --out $(SECOND_CHANNEL_RECORD)

second-channel-%: all $(LAYOUT)
	$(PYTHON) -m flarix.second_channel run $* $(SECOND_CHANNEL_CORNERS)

# The whole circuit at the typical corner
typical: all
	signoff sim signoff/flarix.toml function --corner tt

# Sequencer bench and reset test in Icarus, on the RTL and the gate netlist
logic: all
	$(PYTHON) -m flarix.logic

# Stock OpenROAD flow of the sequencer and the routed block's GDS
flow: $(SEQ_GDS) $(SEQ_FINAL)

clean:
	rm -rf build

# README plots from the records of the last signoff run; needs matplotlib
plots:
	PYTHONPATH=. $(PYTHON) doc/plots.py

# The drawn filter core
layout: $(LAYOUT)

$(LAYOUT): layout/flarix_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/flarix_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

# Layout plot for the README, from the built GDS
layout-plot: $(LAYOUT)
	klayout -zz -r doc/layout_plot.py -rd gds=$(LAYOUT) -rd png=doc/plots/flarix_core_layout.png

# Each block's shortest bench at the crossings of the specification's ranges, outside CI (make -j4 crossings).
# The logs under build/crossings are the record that doc/crossings.rst quotes.
CROSSING_BENCHES := bias gm cmfb phasegen gate trim response powerup
CROSSING_CORNERS := slow_cross fast_cross

crossings: $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES)))
	grep -h -E "^(row|[a-z]+ [a-z_]+:)" $^
	! grep -h "ended with a missed row or a failed run" $^

build/crossings/%.log: all $(LAYOUT) crossings/flarix_crossings.toml
	mkdir -p build/crossings
	rm -f $@
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/flarix_crossings.toml $* --corner $$corner --samples 0 >> $@ 2>&1 || echo "$* $$corner: signoff sim ended with a missed row or a failed run" >> $@; \
	done

# Results table of doc/datasheet.rst from the records of the last signoff run of both configurations
datasheet:
	$(PYTHON) doc/datasheet.py --run "$(RUN)"
