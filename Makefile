# =============================================================================
# Makefile: Tildar netlists, benches and tests
# =============================================================================

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
APT     := make g++ python3 python3-venv python3-pip
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS   := tildar_doubler tildar_pfd tildar_cp tildar_lpf tildar_vco \
           tildar_div4 tildar_outbuf tildar_bias
CONFIG  := signoff/tildar.toml
CORNER  ?= tt
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.SECONDARY:

.PHONY: all setup netlist lock lock-plot cold-plot noise-plot logic-plot wireload-report test ring drift noise loop model logic flow doubler pfd pump vctrl_cap filter bias divider outbuf tuning behavioural clean

all: netlist

# -----------------------------------------------------------------------------
# Set-up: Debian packages, then a virtual environment for Python
# -----------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	@for tool in ngspice xschem signoff iverilog verilator openvaf yosys; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	dpkg -s $(APT) >/dev/null 2>&1 || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT); }
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# xschem netlist, then the wire-load pass
build/xschem/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/devices/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

build/netlist/%.spice: build/xschem/%.spice tildar/wireload.py $(VENV)/.done
	@mkdir -p build/netlist
	$(PYTHON) -m tildar.wireload $< $@

# main job: the transistor loop at one corner
lock: setup netlist
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: setup netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# one bench at one corner
ring drift noise model doubler pfd pump vctrl_cap filter bias divider outbuf tuning: setup netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop: lock

# the logic bench has no corner
logic: setup netlist
	signoff sim $(CONFIG) logic

# the stock OpenROAD flow of the logic, which has no corner either
flow: setup netlist
	signoff sim $(CONFIG) flow

# plots for the README, from the last tt runs
lock-plot:
	$(PYTHON) -m tildar.loopplot build/signoff/tildar.sim.loop/spec/loop/tt doc/plots/lock_tt.png

cold-plot:
	$(PYTHON) -m tildar.coldplot build/signoff/tildar.sim.model/spec/model/tt doc/plots/coldstart_tt.png

# the noise budget is judged at ss, so its plot comes from the last ss run
noise-plot:
	$(PYTHON) -m tildar.noiseplot build/signoff/tildar.sim.noise/spec/noise/ss doc/plots/phase_noise_ss.png

# routed logic from the last flow bench run
FLOW_GDS := build/signoff/tildar.sim.flow/spec/flow/tt/flow/results/asap7/tildar_ctrl/base/6_final.gds
logic-plot:
	klayout -zz -r flow/plot_routed.py -rd gds=$(FLOW_GDS) -rd png=doc/plots/logic_routed.png

# ring, model and loop at every corner with single and doubled wire loads;
# signoff sim exits 1 when a row misses, so the report itself fails on a
# missing figure instead, and a run made again can be added after the first
# folder (WIRE_MORE)
WIRE_RUN := build/wireload
JOBS     ?= 2
wireload-report: setup netlist
	-signoff sim $(CONFIG) ring model loop --corner tt,ss,ff \
	  --at cwire=1.5e-16,3e-16 -j $(JOBS) --out $(WIRE_RUN) > $(WIRE_RUN).log 2>&1
	$(PYTHON) -m tildar.wirereport doc/wireload.rst $(WIRE_RUN) $(WIRE_MORE) \
	  --commit $$(git rev-parse --short HEAD) \
	  --command "make wireload-report"

behavioural: setup
	@mkdir -p build
	cd build && ngspice -b ../benches/behavioural_loop.sp
	$(PYTHON) -m tildar.behavpost

clean:
	rm -rf build
