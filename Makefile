# SpreadTrim Bias: build and check.
#   make            xschem netlists of the leaf cells and the compiled trim logic, into build/
#   make powerup    the whole-circuit power-up at typical: prints its figures, writes doc/plots/powerup.png
#   make plots      the datasheet's curves from a signoff run's folders (SPECS, default CI's run)
#   make logic      the trim logic's bench around the model and its reset test (Icarus): prints their figures
#   make test       the tests of the benches' own measurements (stand-ins with known answers) and of
#                   the layout rule margins (make test-rules)
#   make rules      the LU.b and wide-line spacing margins of build/gds/stb_core.gds and stb_opamp.gds
#   make flow       the trim logic through the kit's OpenROAD flow (build/flow/): violations, slacks, area
#   make check      the test command: build, the measurement tests, then `signoff run` on every
#                   configuration in signoff/
SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON  ?= python3

CELLS    := stb_core stb_opamp stb_trimdac stb_startup stb_mirror stb_hold
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VVP      := build/rtl/stb_ctrl.vvp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl powerup plots logic test test-rules rules flow check tools clean
all: netlists rtl

tools:
	@for t in xschem iverilog ngspice signoff; do \
	  command -v $$t >/dev/null || { echo "make: missing tool: $$t (see README, 'What the project needs')" >&2; exit 1; }; \
	done
	@test -f $(XSCHEMRC) || { echo "make: missing the kit's xschemrc: $(XSCHEMRC)" >&2; exit 1; }

netlists: $(NETLISTS) build/netlist/stb_analog_vos.spice

# the trim_offset bench's test top: the macro with an op-amp offset source (bench/vos_top.sh)
build/netlist/stb_analog_vos.spice: spice/stb_analog.spice bench/vos_top.sh
	@mkdir -p build/netlist
	bash bench/vos_top.sh $@

# xschem needs $HOME/.xschem; 'undo_type memory' keeps parallel runs from failing
build/netlist/%.spice: xschem/%.sch | tools
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -q '^\.subckt $* ' $@ || { echo "make: xschem wrote no subcircuit $* in $@" >&2; rm -f $@; exit 1; }

rtl: $(VVP)
$(VVP): rtl/stb_ctrl.sv tb/stb_ctrl_cosim.sv | tools
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the plot's Python: the one given, if it has matplotlib, else a venv in build/ that gets it from PyPI
PLOTPY = $(shell $(PYTHON) -c 'import matplotlib' 2>/dev/null && echo $(PYTHON) || echo build/venv/bin/python)
build/venv/bin/python:
	$(PYTHON) -m venv build/venv
	build/venv/bin/python -m pip install -q matplotlib

powerup: all $(filter build/venv/bin/python,$(PLOTPY))
	signoff sim signoff/spreadtrim.toml powerup --corner tt
	@mkdir -p doc/plots
	$(PLOTPY) doc/plots/plot_powerup.py build/signoff/spreadtrim.sim.powerup/spec/powerup/tt/powerup.dat doc/plots/powerup.png

# drift, dac and compliance at tt, ss_cold and ff_hot; SPECS may name several spec folders, as signoff sim leaves
# one for each bench (build/signoff/spreadtrim.sim.BENCH/spec)
SPECS ?= build/signoff/spreadtrim/spec
plots: $(filter build/venv/bin/python,$(PLOTPY))
	$(PLOTPY) doc/plots/plot_datasheet.py $(SPECS)

logic:
	bash bench/logic.sh

# the tests of the benches' own measurements, on behavioural stand-ins with known answers
test: all test-rules
	bash tests/meas/run.sh
	PYTHON=$(PYTHON) bash tests/meas/plots.sh

# the layout rule margins need a Python with the klayout module
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)
DRAWN      := stb_core stb_opamp

test-rules:
	KLAYOUT_PY=$(KLAYOUT_PY) bash tests/rules/run.sh

rules:
	@rc=0; for c in $(DRAWN); do \
	  echo "== $$c"; $(KLAYOUT_PY) layout/rule_margins.py build/gds/$$c.gds $$c || rc=1; \
	done; exit $$rc

flow:
	FLOW_HOME=$(FLOW_HOME) bash flow/run.sh

check: test
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/" >&2; exit 1; }
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; \
	done; exit $$rc

clean:
	rm -rf build

# ---- drawn cells: Magic scripts in layout/, GDS in build/gds/ ----
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/stb_*.tcl))

.PHONY: layout
layout: $(LAYOUTS)

# Magic runs in its own folder with stdin closed, so a script error ends the run instead of waiting at a
# prompt. Magic writes rppd without EXTBlock, which both the kit's DRC and a GDS read-back need.
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@command -v magic >/dev/null && command -v klayout >/dev/null || { echo "make: layout needs magic and klayout" >&2; exit 1; }
	@rm -rf $@ build/layout/$* && mkdir -p build/layout/$* build/gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1
	@grep -q '^$*: ' build/layout/$*/magic.log && test -s build/layout/$*/$*.gds || { echo "make: Magic wrote no $*.gds (build/layout/$*/magic.log)" >&2; exit 1; }
	klayout -b -r layout/extblock.py -rd gds=build/layout/$*/$*.gds
	mv build/layout/$*/$*.gds $@

check: layout
rules: layout
