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
BLOCK_BENCHES := devhv dccii_ports op vcmref outbuf_hd2 lvshift wakeseq_pd wakeseq_cells trim_step iref_open
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
RHIGH_CELLS := vcmref
GDS := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists logic logic-bench sim trim blocks match test signoff layout layout-plot rules model sweep clean

all: netlists $(GDS) build/model/apf.osdi

# ---------------------------------------------------------------- python packages
# Every target that runs Python waits for this stamp, so a fresh clone needs
# no pip step of its own.
PACKAGES := build/python/packages.stamp

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- netlists
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xnetlist.sh
	@mkdir -p $(@D)
	xschem/xnetlist.sh $< $@

# ---------------------------------------------------------------- sequencer
# The flow writes the routed netlist and the final Verilog that the Icarus
# bench simulates. Its run time is in build/flow/run_time.txt.
export FLOW_HOME ?= /opt/orfs/flow
FLOW_SOURCES := rtl/wakeseq.sv $(wildcard flow/wakeseq/*) flow/flow.sh flow/flow_netlist.tcl

build/netlist/wakeseq.spice: $(FLOW_SOURCES)
	flow/flow.sh

logic: logic-bench | $(PACKAGES)
	$(PYTHON) flow/flow_bench.py

logic-bench: build/netlist/wakeseq.spice
	tb/logic_bench.sh build/logic

# ---------------------------------------------------------------- simulation
sim: netlists $(GDS) | $(PACKAGES)
	$(PYTHON) -m measure.sim --corner $(SIGNOFF_CORNER)

trim: netlists $(GDS) | $(PACKAGES)
	signoff sim signoff/apf.toml trim --corner $(patsubst typ,tt,$(CORNER))

blocks: netlists $(GDS) | $(PACKAGES)
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim signoff/apf.toml $$bench --corner $(SIGNOFF_CORNER) || exit 1; \
	done

match: netlists $(GDS) | $(PACKAGES)
	signoff sim signoff/apf.toml devpair --corner tt --samples 30
	signoff sim signoff/apf.toml dccii_ports --corner tt --samples 30

# ---------------------------------------------------------------- checks
test: | $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: netlists $(GDS) | $(PACKAGES)
	signoff run signoff/apf.toml

# ---------------------------------------------------------------- drawn core
# Magic reports a script error and still exits 0, so the GDS is removed first
# and must exist afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: netlists rules
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

rules: $(GDS) | $(PACKAGES)
	@for gds in $(GDS); do $(PYTHON) layout/layout_rules.py $$gds || exit 1; done

build/gds/%.gds: layout/%.tcl layout/lib/draw.tcl layout/resistor_layers.py | $(PACKAGES)
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.magic.log 2>&1
	@test -f $@ || { tail -5 build/gds/$*.magic.log >&2; exit 1; }
	$(PYTHON) layout/resistor_layers.py $@ $(if $(filter $*,$(RHIGH_CELLS)),--rhigh)

layout-plot: $(GDS) layout/layout_plot.py | $(PACKAGES)
	@for cell in $(DRAWN); do $(PYTHON) layout/layout_plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# ---------------------------------------------------------------- model
build/model/apf.osdi: model/apf.va
	@mkdir -p $(@D)
	openvaf $< -o $@

model: netlists $(GDS) build/model/apf.osdi | $(PACKAGES)
	signoff sim signoff/apf.toml model --corner $(SIGNOFF_CORNER)

# ---------------------------------------------------------------- long sweeps
# One run for each corner, side by side. The records and the datasheet's
# plots are committed.
SWEEP_CORNERS := tt slow fast

sweep: netlists $(GDS) build/model/apf.osdi | $(PACKAGES)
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
	$(PYTHON) doc/plot_sweeps.py doc/sweeps doc/plots || status=1; \
	exit $$status

clean:
	rm -rf build
