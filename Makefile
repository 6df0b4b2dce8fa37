PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := core fb1 chop_out lpf ota2 fb2 bias clkgen
BUILD := build
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists synth logic logic-bench figures layout test clean crossings mismatch recovery

all: netlists synth logic layout figures

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ && grep -qi '^\.subckt $*\b' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# LOGIC
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC := $(BUILD)/logic

synth: $(LOGIC)/chop_ctrl_gates.v

logic: $(LOGIC)/chop_ctrl.vvp

$(LOGIC)/chop_ctrl_gates.v: rtl/chop_ctrl.sv flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l $(@D)/synth.log

# The kit's cell models draw one known complaint about their specify blocks
$(LOGIC)/chop_ctrl.vvp: tb/chop_ctrl_cosim.v $(LOGIC)/chop_ctrl_gates.v
	iverilog -g2012 -s chop_ctrl_cosim -o $@ $^ $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v \
	  2> $(@D)/cosim_compile.log || { cat $(@D)/cosim_compile.log; rm -f $@; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path' $(@D)/cosim_compile.log || true

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= /opt/eda/bin/python

layout: $(BUILD)/layout/core.gds

# Magic draws the core; finish.py adds the EXTBlock that Magic leaves out
$(BUILD)/layout/core.gds: layout/core.tcl layout/finish.py
	@mkdir -p $(@D)/magic
	cd $(@D)/magic && rm -f core.gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) < /dev/null > magic.log 2>&1 \
	  && test -s core.gds || { tail -n 20 magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/finish.py $(@D)/magic/core.gds $@

# FIGURES AND TESTS
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := tone modes psr noise pm startup dcpath pr logic model model_blocks flow
JOBS ?= $(shell nproc)
FIGURES := $(BUILD)/figures

# signoff runs the benches side by side, one ngspice thread each, and exits 1 on a missed limit
# as on a bench that measured nothing: only the second (a row 'not measured', or no row missed)
# fails the build, so that every figure is printed, misses included.
figures: netlists synth logic
	@mkdir -p $(FIGURES)
	@signoff sim signoff/channel.toml $(BENCHES) --corner tt -j $(JOBS) --out $(FIGURES)/sim \
	  > $(FIGURES)/tt.log 2>&1; status=$$?; cat $(FIGURES)/tt.log; \
	if [ $$status -ne 0 ] && { grep -q ', not measured' $(FIGURES)/tt.log || ! grep -q '^row .*, missed' $(FIGURES)/tt.log; }; then \
	  echo "figures: a bench could not be measured (signoff exited with $$status)"; exit 1; fi

# the configurations' runs go side by side (the core's fills the cores that the channel's last
# benches leave idle); each log is printed whole when both have ended
test: netlists synth logic layout
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  signoff run $$config > $(BUILD)/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  log=$(BUILD)/signoff-$$(basename $$config .toml).log; cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# CROSSINGS (outside CI): the shortest benches at the crossings of the ranges, one corner a run
CROSSINGS := ss_high_cold ff_low_hot sf fs ff_passives_wcs ss_passives_bcs

crossings: netlists
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml pr dcpath --corner $$corner -j 2 --out $(BUILD)/crossings/$$corner \
	    2>&1 | tee $(BUILD)/crossings/$$corner.log; \
	done

# MISMATCH (outside CI): the tone bench's electrode-DC case over 10 fixed seeds at tt
mismatch: netlists synth logic layout
	@mkdir -p $(BUILD)/mismatch
	signoff sim benches/mismatch.toml tone --samples 10 -j $(JOBS) --out $(BUILD)/mismatch/sim \
	  2>&1 | tee $(BUILD)/mismatch/tone.log

# RECOVERY (outside CI): the high-range gain after a long power-down with 50 mV of electrode DC, at tt
# on the schematic core; the bench prints each period's figures, and they are read again into figures.txt
RECOVERY := $(BUILD)/recovery

recovery: netlists synth logic
	@mkdir -p $(RECOVERY)
	@signoff sim benches/recovery.toml recovery --corner tt --out $(RECOVERY)/sim > $(RECOVERY)/recovery.log 2>&1; \
	  status=$$?; cat $(RECOVERY)/recovery.log; exit $$status
	$(PYTHON) -m gemline.recovery $(RECOVERY)/sim/spec/recovery/tt > $(RECOVERY)/figures.txt
	@cat $(RECOVERY)/figures.txt

logic-bench: $(LOGIC)/chop_ctrl_gates.v
	sh tb/chop_ctrl_bench.sh rtl
	sh tb/chop_ctrl_bench.sh gates

# the stock OpenROAD flow of chop_ctrl into build/flow, its violations and its slack at slow and fast
.PHONY: flow
flow:
	$(PYTHON) -m gemline.flow

clean:
	rm -rf $(BUILD)
