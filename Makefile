# pecgate build: netlists, sequencer, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

CELLS := pg_bias pg_vref pg_s2d pg_integrator pg_subtractor pg_comparator pg_dac
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists check-tools reset-test tcltest test signoff clean switch-table plots \
  channel crossings channel-mismatch layout layout-plot

all: check-tools netlists build/pg_sequencer.spice build/sequencer/cells.toml \
  build/layout/pg_integrator.gds

check-tools:
	@for tool in xschem ngspice yosys iverilog tclsh signoff magic; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool not found on PATH"; exit 1; }; done
	@test -f $(XSCHEMRC) || { echo "error: no $(PDK) under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

netlists: $(NETLISTS)

# xschem finds sub-block symbols in the folder it runs from
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) $(wildcard cells/*.sch)
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/cells -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# sequencer as sky130_fd_sc_hd transistors, and the list of its kit cells that
# signoff/pecgate.toml includes, so that the benches run them extracted
build/pg_sequencer.spice: rtl/pg_sequencer.sv flow/synth_sequencer.tcl flow/spice_netlist.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer_synth.log -c flow/synth_sequencer.tcl
	@grep -q '^name = "sky130_fd_sc_hd__' build/sequencer/cells.toml || { echo "error: no cell list"; exit 1; }

build/sequencer/cells.toml: build/pg_sequencer.spice

# the schematic core with estimated wire loads (benches/wire_loads_SET.spice)
# added inside the cell, for what-if runs outside the netlist that LVS reads
build/cells/pg_integrator_loaded_%.spice: build/cells/pg_integrator.spice benches/wire_loads_%.spice
	awk -v loads=benches/wire_loads_$*.spice '/^\.subckt pg_integrator /{inside=1} \
	  inside && /^\.ends/{while ((getline line < loads) > 0) print line; inside=0} {print}' $< > $@

# reset test in Icarus, on the RTL and on the mapped kit cells
SC_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
reset-test: build/pg_sequencer.spice
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_rtl.vvp tests/logic/sequencer_reset.sv rtl/pg_sequencer.sv
	vvp -n build/logic/reset_rtl.vvp
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.05 -o build/logic/reset_gates.vvp \
	  tests/logic/sequencer_reset.sv build/sequencer/pg_sequencer.v \
	  $(SC_VERILOG)/primitives.v $(SC_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/logic/reset_gates.vvp

tcltest:
	tclsh tests/run_tests.tcl

# the pending list is printed first, since it is what the verdict leaves open
signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	signoff run signoff/pecgate.toml
	signoff run signoff/pg_integrator.toml

test: tcltest signoff

# the main job: the channel at tt in the low range, its window table and decisions;
# the table is printed even when a row is missed, and the target then fails
channel: all
	@signoff sim signoff/pecgate.toml channel --corner tt --at rng=0 --samples 0 -j 1 --out build/channel; \
	  status=$$?; echo; \
	  grep -h -E -e '^window' -e '^[a-z_]+ = ' build/channel/spec/channel/*/run.log; exit $$status

# outside CI: each block's shortest bench at the crossings, then the channel at
# fast and hot at low supply in both ranges; doc/crossings.rst records the logs
CROSSING_BENCHES := s2d_loop integrator_loop subtraction range reset_state vref_loop startup dac
CROSSING_CORNERS := ss_cold ff_hot_low ss_lowrc ff_highrc tt_cold_low
# signoff sim exits non-zero on a missed row, which is recorded, so only a run
# that did not finish stops the target
crossings: all
	@mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  grep -q '^Not a sign-off' build/crossings/$$corner.log || exit 1; done
	signoff sim benches/crossings.toml channel --corner ff_hot_low --at rng=0,1 --samples 0 -j 2 \
	  --out build/crossings/channel > build/crossings/channel.log 2>&1; \
	  grep -q '^Not a sign-off' build/crossings/channel.log
	grep -h -e '^row' -e ': ' build/crossings/*.log

# outside CI: the channel on five mismatch samples at tt in the low range, with the
# windows decided before the trim (0 to 6, untrimmed code) reported apart from the rest
channel-mismatch: all
	@mkdir -p build/channel_mismatch
	signoff sim signoff/pecgate.toml channel --corner tt --at rng=0 --samples 5 -j 5 \
	  --out build/channel_mismatch > build/channel_mismatch.log 2>&1; \
	  grep -q '^Not a sign-off' build/channel_mismatch.log
	@for log in build/channel_mismatch/spec/channel/*/run.log; do \
	  echo "== $$log"; grep -h -e '^code' -e '^case_failures' $$log; \
	  echo "missed before the trim, at the untrimmed code:"; grep -h 'untrimmed.*missed' $$log; \
	  echo "missed after the trim:"; grep -h ' trimmed.*missed' $$log; done; true

clean:
	rm -rf build

# switch on-resistance at ss_cold, and at tt from the same deck with its corner lines swapped
switch-table: netlists
	@mkdir -p build/switch_table
	ngspice -b benches/switch_table.sp > build/switch_table/ss_cold.log 2>&1
	sed -e 's/sky130\.lib\.spice ss$$/sky130.lib.spice tt/' -e 's/^\.temp -20$$/.temp 27/' \
	  -e 's/^\.param vdd=1\.62$$/.param vdd=1.8/' benches/switch_table.sp > build/switch_table/tt.sp
	ngspice -b build/switch_table/tt.sp > build/switch_table/tt.log 2>&1
	tclsh flow/switch_table.tcl build/switch_table/ss_cold.log build/switch_table/tt.log doc/switch_table.rst

# datasheet plots, written into doc/plots and committed
plots: netlists build/pg_sequencer.spice
	@mkdir -p build/plots
	ngspice -b doc/plots/dac_transfer.sp > build/plots/dac.log 2>&1
	ngspice -b doc/plots/channel_windows.sp > build/plots/channel.log 2>&1
	python3 doc/plots/plot.py

# the drawn core: Magic runs the layout script in build/layout, which gets the .mag files and the GDS
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout: build/layout/pg_integrator.gds

build/layout/pg_integrator.gds: layout/pg_integrator.tcl
	@command -v magic >/dev/null || { echo "error: magic not found on PATH"; exit 1; }
	@test -f $(MAGICRC) || { echo "error: no $(MAGICRC)"; exit 1; }
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pg_integrator.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q '^pg_integrator: ' build/layout/magic.log || { tail -20 build/layout/magic.log; echo "error: layout script did not finish"; exit 1; }
	@test -s $@ || { echo "error: no $@"; exit 1; }

# the layout picture of the datasheet, committed in doc/plots
layout-plot: build/layout/pg_integrator.gds
	$(PYTHON_EXE) doc/plots/layout_png.py
