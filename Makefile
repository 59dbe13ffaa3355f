PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SC_LIB := $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

LEAF_CELLS := bias sample_cell phase_driver adder weight_unit follower
NETLISTS := $(LEAF_CELLS:%=build/xschem/%.spice)
SEQUENCER_PORTS := clk pd ready coef0 coef1 coef2 ld_a0 ld_a1 ld_a2 ld_a3 ld_b0 ld_b1 ld_b2 ld_b3 \
	rd_a rd_b eq sel0 sel1 sel2 sel3 valid vdd vss

.PHONY: all netlists stimulus test check demo stage-tight stage-cells offset-tight offset-schematic crossed clean layout sequencer-bench reset-test flow datasheet \
	cosim cosim-check

all: netlists build/sequencer.spice build/layout/matrix.gds build/layout/matrix_lvs.spice cosim

netlists: $(NETLISTS)

# sequencer as kit cells, for the transistor-level stage
build/sequencer/sequencer.v: rtl/sequencer.sv rtl/synth.tcl
	@mkdir -p build/sequencer
	SYNTH_OUTPUT=$@ TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -c rtl/synth.tcl

build/sequencer.spice: build/sequencer/sequencer.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice --ports "$(SEQUENCER_PORTS)" -o $@

# sequencer co-simulated in ngspice: the kit-cell netlist as an Icarus image, and each corner's
# cell delays and output edges from OpenSTA with the Liberty nearest that corner
SC_VERILOG := $(SC_HD)/verilog
LIBERTY_tt := tt_025C_1v80
LIBERTY_ss := ss_n40C_1v76
LIBERTY_ff := ff_100C_1v95
COSIM := build/cosim/sequencer.vvp $(foreach process,tt ss ff,build/cosim/sequencer_$(process).sdf build/cosim/sequencer_$(process).edges)

cosim: $(COSIM)

# -Tmax: the SDF header's supply and temperature have no typical value, and Icarus reports an
# error for every field that lacks the chosen one
build/cosim/sequencer.vvp: build/sequencer/sequencer.v rtl/sequencer_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -gspecify -ginterconnect -Tmax -s sequencer_cosim -o $@ $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v $^ \
		>build/cosim/compile.log 2>&1 || { cat build/cosim/compile.log; exit 1; }

build/cosim/sequencer_%.sdf build/cosim/sequencer_%.edges: build/sequencer/sequencer.v tools/sequencer_sdf.tcl
	@mkdir -p build/cosim
	LIBERTY=$(SC_HD)/lib/sky130_fd_sc_hd__$(LIBERTY_$*).lib NETLIST=$< SDF=build/cosim/sequencer_$*.sdf \
		EDGES=build/cosim/sequencer_$*.edges sta -no_init -no_splash -exit tools/sequencer_sdf.tcl \
		>build/cosim/sta_$*.log 2>&1 || { cat build/cosim/sta_$*.log; exit 1; }
	@test -s build/cosim/sequencer_$*.sdf && test -s build/cosim/sequencer_$*.edges || { cat build/cosim/sta_$*.log; exit 1; }

# the sequencer alone in both forms, loaded by the delay line, at three corners; outside CI
cosim-check: all
	$(PYTHON) -m tools.sequencer_check build/cosim/check

# xschem needs its own folder under HOME, and parallel starts can cut a netlist short
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# drawn matrix, its LVS schematic and its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/matrix.gds build/layout/matrix_lvs.spice doc/matrix_layout.png

build/layout/matrix.gds: layout/matrix.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/matrix.tcl >build/layout.log 2>&1 </dev/null || { cat build/layout.log; exit 1; }
	@test -s $@ || { cat build/layout.log; exit 1; }

build/layout/matrix_lvs.spice: spice/matrix.spice build/xschem/adder.spice
	@mkdir -p build/layout
	cat $^ >$@

doc/matrix_layout.png: build/layout/matrix.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

STIMULI := $(foreach part,function tone ramp,benches/stage_$(part).spice)

$(STIMULI) &: ansdft4/stimulus.py
	$(PYTHON) -m ansdft4.stimulus

stimulus: $(STIMULI)

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/matrix.toml
	signoff run signoff/ansdft4.toml

# the stage at tt, frame by frame: its tone deck alone
demo: all
	signoff sim tools/stage_reruns.toml demo --corner tt --out build/demo
	@cat build/demo/spec/demo/tt/tone/frames.txt

# the stage's decks at the tighter tolerances of their reruns, and with the logic as kit cells, at tt
# and ss_cold; outside CI, each several core-hours
STAGE_RERUN_CORNERS := tt ss_cold
stage-tight stage-cells: all
	for corner in $(STAGE_RERUN_CORNERS); do \
		signoff sim tools/stage_reruns.toml $(subst -,_,$@) --corner $$corner --out build/$@/$$corner & \
	done; wait

# the offset testbench at ten times its tolerance, 20 samples at ss_cold; outside CI, about two core-hours
offset-tight: all
	signoff sim tools/stage_reruns.toml offset_tight --corner ss_cold --out build/offset-tight

# the offset testbench on the schematic netlists, 80 samples at ss_cold and at ff_hot, and its table kept
# in doc/offset_schematic.md; outside CI, about six core-hours
OFFSET_SCHEMATIC_JOBS ?= 8
# (the table is written whatever the verdict, and the target then exits with signoff sim's status)
offset-schematic: all
	status=0; signoff sim tools/offset_schematic.toml offset --schematic --corner ss_cold,ff_hot \
		-j $(OFFSET_SCHEMATIC_JOBS) --out build/offset-schematic || status=$$?; \
	{ echo "<!-- generated by make offset-schematic from the table of signoff sim (tools/offset_schematic.toml) -->"; \
	  echo; echo "# Offset testbench on the schematic netlists, ss_cold and ff_hot"; echo; \
	  cat build/offset-schematic/spec/table.md; } > doc/offset_schematic.md; \
	exit $$status

# block testbenches at the corners beyond the locked three, outside CI
CROSSED_BENCHES := bias track phase hold weight offset sleep noise
crossed: all
	for corner in ss_cold_rc_low ff_hot_low_supply ss_hot ff_cold; do \
		signoff sim tools/crossed.toml $(CROSSED_BENCHES) --corner $$corner --samples 0 -j 2 --out build/crossed/$$corner || echo "signoff sim exited non-zero at $$corner"; \
	done
	$(PYTHON) tools/crossed_table.py build/crossed "$(CROSSED_BENCHES)"

# the sequencer against its cycle model and its reset test in Icarus, and its OpenROAD flow
sequencer-bench:
	$(PYTHON) -m tb.sequencer

reset-test:
	$(PYTHON) -m tb.reset

flow:
	bash flow/run.sh

# datasheet rows and curves from the last whole sign-off run
datasheet:
	$(PYTHON) tools/datasheet.py table
	$(PYTHON) tools/datasheet.py plots

clean:
	rm -rf build
