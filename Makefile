# denbtl build, benches and recorded runs

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(CELLS))
BENCH    ?= power
CORNER   ?= tt

.PHONY: all netlists
all: netlists

# XSCHEM NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

build/xschem $(HOME)/.xschem:
	mkdir -p $@

# CO-SIMULATION IMAGE
RTL := rtl/cal_ctrl.sv rtl/cal_ctrl_cosim.sv
build/cosim/cal_ctrl.vvp: $(RTL) | build/cosim
	iverilog -g2012 -Wall -o $@ $(RTL)

build/cosim:
	mkdir -p $@

all: build/cosim/cal_ctrl.vvp

# CHANNEL MODEL
# The same sources run in Icarus and in Verilator. The model's integration
# step assigns blocking in edge-triggered processes on purpose, so BLKSEQ is
# off, and the run's unread model outputs are left open (PINCONNECTEMPTY).
MODEL := rtl/cal_ctrl.sv model/denbtl_model.sv model/model_run.sv
VERILATOR_FLAGS := --binary --timing -O2 -Wall -Wno-BLKSEQ -Wno-PINCONNECTEMPTY -Wno-ZERODLY

.PHONY: model
model: build/model/model_run.vvp build/model/model_run

build/model/model_run.vvp: $(MODEL) | build/model
	iverilog -g2012 -Wall -o $@ $(MODEL)

build/model/model_run: $(MODEL) | build/model
	verilator $(VERILATOR_FLAGS) --top-module model_run -Mdir build/model/verilator -o ../model_run $(MODEL) \
	  >build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }

build/model:
	mkdir -p $@

all: model

# LAYOUT
# Each script in layout/ draws one cell and writes CELL.gds in the folder that it runs in.
# The procedures that the scripts share are in layout/lib, which is not a cell.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
LAYOUT_LIBRARY := $(wildcard layout/lib/*.tcl)

.PHONY: layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl $(LAYOUT_LIBRARY) | build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

# SIMULATED NETLISTS OF THE DRAWN CELLS
# Magic's extraction through signoff, with exactly parallel transistors merged,
# so that the DAC's unit sources cost one device a bit in every channel run.
build/pex/%.spice: build/layout/%.gds build/xschem/%.spice layout/extract.toml tools/merge_parallel.tcl | build/pex
	signoff extract layout/extract.toml $* --to build/pex/magic >build/pex/$*.log 2>&1 || { cat build/pex/$*.log; exit 1; }
	tclsh tools/merge_parallel.tcl build/pex/magic/$*.spice $@

build/pex:
	mkdir -p $@

all: $(patsubst layout/%.tcl,build/pex/%.spice,$(wildcard layout/*.tcl))

all: layout

# BENCHES
.PHONY: sim test clean
sim: all
	signoff sim signoff/denbtl.toml $(BENCH) --corner $(CORNER)

test:
	tclsh tests/run.tcl

clean:
	rm -rf build/xschem build/cosim build/tests build/layout build/pex build/model build/flow

# OPENROAD FLOW
# cal_ctrl through the stock flow to a routed layout, timed at the slow and fast corners
.PHONY: flow
flow:
	tclsh flow/run.tcl

# LOGIC BENCH
# cal_ctrl against the channel model in Icarus and Verilator, and its reset test
.PHONY: logic
logic:
	tclsh verif/logic.tcl

# RECORDED RUNS OUTSIDE CI
.PHONY: inrush vdd18-late reset-run input-vcvs input-direct input-arrangement
inrush vdd18-late reset-run input-vcvs input-direct: all
	signoff sim runs/recorded.toml $(subst -,_,$@) --corner $(CORNER) --out build/runs/$@

# The power bench's first pass with each input arrangement, for the iteration counts
input-arrangement: input-vcvs input-direct

# KNOWN ANSWER OUTSIDE CI
# The signal bench run on into its 2 mV and 20 mV windows, judged by the row
# known_answer of runs/recorded.toml.
.PHONY: known-answer
known-answer: all
	signoff sim runs/recorded.toml channel_signal --at known_answer=1 --corner tt --samples 2 -j 2 \
	  --out build/runs/known-answer

# TRIMMED OFFSET AT 1.0 V INPUT COMMON MODE, OUTSIDE CI
# The channel bench at the bottom of the common-mode range, with its untrimmed
# pass, every corner and sample of the offset row.
.PHONY: offset-cm-low
offset-cm-low: all
	signoff sim runs/recorded.toml channel --at in_cm=1.0 --at untrimmed_pass=1 --corner tt,ss_hot,ss_cold,ff_cold \
	  --samples 3 -j 4 --out build/runs/offset-cm-low

# UNTRIMMED OFFSET OUTSIDE CI
# The channel bench with an untrimmed pass ahead of its trimmed one, at every
# corner and sample of the offset row, for the printed row offset_untrimmed.
.PHONY: offset-untrimmed
offset-untrimmed: all
	signoff sim runs/recorded.toml channel --at untrimmed_pass=1 --corner tt,ss_hot,ss_cold,ff_cold \
	  --samples 3 -j $(shell nproc) --out build/runs/offset-untrimmed

# CROSSINGS OUTSIDE CI
# Every case runs even when one fails, and the target fails if any did.
CROSSING_BENCHES := preamp triangle ocp_loop comparator level_shifter deadtime ocp_block
LOW_SUPPLY       := tt_3v0,ss_hot_3v0,ss_cold_3v0,ff_cold_3v0,ff_hot_3v0
CROSSING_CORNERS := $(LOW_SUPPLY),tt_5v5,ss_hot_5v5,ss_cold_5v5,ff_cold_5v5,ss_hot_rc_low,ss_cold_rc_low,ff_cold_rc_high

.PHONY: crossings
crossings: all
	status=0; \
	signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 2 \
	  --out build/crossings/blocks || status=1; \
	signoff sim runs/crossings.toml preamp --corner $(LOW_SUPPLY) --at in_cm=0.5 -j 2 \
	  --out build/crossings/preamp_low_cm || status=1; \
	signoff sim runs/crossings.toml ocp power_low_supply --corner $(LOW_SUPPLY) -j 2 \
	  --out build/crossings/output_stage || status=1; \
	signoff sim runs/crossings.toml channel --corner tt_3v0 --at in_cm=0.5 --at untrimmed_pass=1 --samples 2 -j 2 \
	  --out build/crossings/channel || status=1; \
	exit $$status

# DATASHEET CURVES
# The efficiency sweep on the transistors, the model at tt for THD+N, one PWM
# period, the offsets before and after trim (make offset-untrimmed), and the
# dead times of a whole sign-off run of the channel, which is made here when
# build/signoff/denbtl has none.
PLOT_RUNS := build/plots

.PHONY: plots efficiency-sweep plot-runs
efficiency-sweep: all
	signoff sim signoff/denbtl.toml power --at load_level=0.5,1,1.5,2,2.5 --corner tt -j 5 \
	  --out $(PLOT_RUNS)/efficiency

plot-runs: all
	signoff sim signoff/denbtl.toml model --corner tt --out $(PLOT_RUNS)/model
	signoff sim runs/recorded.toml pwm_period --corner tt --out $(PLOT_RUNS)/pwm

build/signoff/denbtl/report.json: | all
	signoff run signoff/denbtl.toml -j $(shell nproc)

plots: efficiency-sweep plot-runs offset-untrimmed build/signoff/denbtl/report.json pictures
	tclsh tools/plots.tcl

# The offset curve alone, from the runs of make offset-untrimmed
.PHONY: offset-plot
offset-plot: offset-untrimmed
	tclsh tools/plots.tcl offset

# LAYOUT PICTURES IN DOC
.PHONY: pictures
pictures: $(LAYOUTS)
	for gds in $(LAYOUTS); do \
	  $(PYTHON_EXE) tools/layout_png.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done
