# ============================================================================
# Makefile    build, simulation and sign-off of the apf macro
# ============================================================================
CORNER ?= typ
SIGNOFF_CORNER := $(patsubst typ,tt,$(CORNER))
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/wakeseq.spice
BLOCK_BENCHES := devhv dccii_ports op vcmref outbuf_hd2 outbuf_loop

.PHONY: all netlists logic logic-bench sim trim blocks match test signoff layout layout-plot rules model sweep clean

all: netlists build/gds/dccii.gds

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/xnetlist.sh
	@mkdir -p $(@D)
	scripts/xnetlist.sh $< $@

# ---------------------------------------------------------------- sequencer
build/logic/wakeseq_gates.v: rtl/wakeseq.sv synth/wakeseq.tcl
	@mkdir -p $(@D)
	yosys -q -c synth/wakeseq.tcl -- build/logic > build/logic/synth.log

build/netlist/wakeseq.spice: build/logic/wakeseq_gates.v scripts/netlist2spice.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/netlist2spice.py build/logic/wakeseq_gates.v $@

logic: logic-bench
	@echo "make logic: the OpenROAD flow of the sequencer is not built yet" >&2
	@exit 1

logic-bench: build/logic/wakeseq_gates.v
	scripts/logic_bench.sh build/logic

# ---------------------------------------------------------------- simulation
sim: netlists build/gds/dccii.gds
	$(PYTHON) scripts/sim.py --corner $(SIGNOFF_CORNER)

trim: netlists
	signoff sim signoff/apf.toml trim --corner $(patsubst typ,tt,$(CORNER))

blocks: netlists build/gds/dccii.gds
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim signoff/apf.toml $$bench --corner $(SIGNOFF_CORNER) || exit 1; \
	done

match: netlists build/gds/dccii.gds
	signoff sim signoff/apf.toml devpair --corner tt --samples 30
	signoff sim signoff/apf.toml dccii_ports --corner tt --samples 30

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists build/gds/dccii.gds
	signoff run signoff/apf.toml

# ---------------------------------------------------------------- drawn core
# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: netlists rules
	signoff run signoff/dccii.toml

rules: build/gds/dccii.gds
	$(PYTHON) scripts/layout_rules.py build/gds/dccii.gds

build/gds/dccii.gds: layout/dccii.tcl scripts/resistor_layers.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dccii.tcl > build/gds/dccii.magic.log 2>&1
	@test -f $@ || { tail -5 build/gds/dccii.magic.log >&2; exit 1; }
	$(PYTHON) scripts/resistor_layers.py $@

layout-plot: build/gds/dccii.gds scripts/layout_plot.py
	$(PYTHON) scripts/layout_plot.py build/gds/dccii.gds doc/dccii_layout.png

# ---------------------------------------------------------------- not built yet
model sweep:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
