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
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists logic logic-bench sim trim blocks match test signoff layout layout-plot rules model sweep clean

all: netlists $(GDS) build/model/apf.osdi

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/xnetlist.sh
	@mkdir -p $(@D)
	scripts/xnetlist.sh $< $@

# ---------------------------------------------------------------- sequencer
# The flow writes the routed netlist and the final Verilog that the Icarus
# bench simulates. Its run time is in build/flow/run_time.txt.
export FLOW_HOME ?= /opt/orfs/flow
FLOW_SOURCES := rtl/wakeseq.sv $(wildcard flow/wakeseq/*) scripts/flow.sh scripts/flow_netlist.tcl

build/netlist/wakeseq.spice: $(FLOW_SOURCES)
	scripts/flow.sh

logic: logic-bench
	$(PYTHON) scripts/flow_bench.py

logic-bench: build/netlist/wakeseq.spice
	scripts/logic_bench.sh build/logic

# ---------------------------------------------------------------- simulation
sim: netlists $(GDS)
	$(PYTHON) scripts/sim.py --corner $(SIGNOFF_CORNER)

trim: netlists
	signoff sim signoff/apf.toml trim --corner $(patsubst typ,tt,$(CORNER))

blocks: netlists $(GDS)
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim signoff/apf.toml $$bench --corner $(SIGNOFF_CORNER) || exit 1; \
	done

match: netlists $(GDS)
	signoff sim signoff/apf.toml devpair --corner tt --samples 30
	signoff sim signoff/apf.toml dccii_ports --corner tt --samples 30

# ---------------------------------------------------------------- checks
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists $(GDS)
	signoff run signoff/apf.toml

# ---------------------------------------------------------------- drawn core
# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: netlists rules
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

rules: $(GDS)
	@for gds in $(GDS); do $(PYTHON) scripts/layout_rules.py $$gds || exit 1; done

build/gds/%.gds: layout/%.tcl layout/lib/draw.tcl scripts/resistor_layers.py
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.magic.log 2>&1
	@test -f $@ || { tail -5 build/gds/$*.magic.log >&2; exit 1; }
	$(PYTHON) scripts/resistor_layers.py $@

layout-plot: $(GDS) scripts/layout_plot.py
	@for cell in $(DRAWN); do $(PYTHON) scripts/layout_plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# ---------------------------------------------------------------- model
build/model/apf.osdi: model/apf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model: netlists $(GDS) build/model/apf.osdi
	signoff sim signoff/apf.toml model --corner $(SIGNOFF_CORNER)

# ---------------------------------------------------------------- long sweeps
# One run for each corner, side by side. The records and the datasheet's
# plots are committed.
SWEEP_CORNERS := tt slow fast

sweep: netlists $(GDS) build/model/apf.osdi
	rm -rf build/sweep doc/sweeps
	mkdir -p build/sweep doc/sweeps
	@status=0; pids=; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/apf.toml sweep --corner $$corner --out build/sweep/$$corner > build/sweep/$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	tail -n 3 build/sweep/*.log; \
	cp build/sweep/*/spec/sweep/*/*.csv doc/sweeps/ || status=1; \
	$(PYTHON) scripts/plot_sweeps.py doc/sweeps doc/plots || status=1; \
	exit $$status

clean:
	rm -rf build
