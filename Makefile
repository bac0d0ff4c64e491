# wake33 flow: size, emit, netlist, draw and sign off

THRSIZE := tclsh thrsize/cli.tcl
PYTHON_EXE ?= python3
CELLS := pnp_array ptat_core vref ramp comparator
PACKAGE := $(wildcard thrsize/*.tcl thrsize/cells/*.tcl)

SIZING := build/sizing/wake33.tcl
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := pnp_array ptat_core vref ramp comparator
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: all install size design emit netlist layout check-layout characterise core-runs ramp-leak ramp-runs ramp-codes comp-runs crossing-runs comp-wiring bench bench-cost signoff test clean

all: install signoff

install:
	@sh scripts/install.sh

size: $(SIZING)

$(SIZING): specs/wake33.tcl $(PACKAGE)
	$(THRSIZE) size -spec specs/wake33.tcl -out $@

# committed schematics, rewritten only on request
design: $(SIZING)
	$(THRSIZE) emit xschem -out design -sizing $(SIZING)

emit: build/design/ptat_core.sch

build/design/ptat_core.sch: $(SIZING)
	$(THRSIZE) emit xschem -out build/design -sizing $(SIZING)

netlist: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=design/%.sch) $(CELLS:%=design/%.sym) thrsize/emit.tcl
	$(THRSIZE) emit netlist -in design -out build/netlist

layout: $(LAYOUTS)

build/layout/pnp_array.gds: $(SIZING) $(PACKAGE)
	$(THRSIZE) layout -cell pnp_array -sizing $(SIZING) -out build/layout

# ptat_core draws pnp_array again in the same Magic run
build/layout/ptat_core.gds: $(SIZING) $(PACKAGE) build/layout/pnp_array.gds
	$(THRSIZE) layout -cell ptat_core -sizing $(SIZING) -out build/layout

# vref, ramp and comparator hold no subcell
build/layout/vref.gds: $(SIZING) $(PACKAGE)
	$(THRSIZE) layout -cell vref -sizing $(SIZING) -out build/layout

build/layout/ramp.gds: $(SIZING) $(PACKAGE)
	$(THRSIZE) layout -cell ramp -sizing $(SIZING) -out build/layout

build/layout/comparator.gds: $(SIZING) $(PACKAGE)
	$(THRSIZE) layout -cell comparator -sizing $(SIZING) -out build/layout

check-layout: build/layout/pnp_array.gds
	$(PYTHON_EXE) thrsize/check_guard_ring.py build/layout/pnp_array.gds --cell pnp_array

# the sizer's MOS fit at each locked corner and its temperature law at tt, for mos_fit and
# mos_temperature in thrsize/kit.tcl
characterise:
	tclsh scripts/characterise_mos.tcl

# operating point, leakage and start-up of the extracted core, recorded in tests/cases
core-runs: netlist layout
	tclsh scripts/core_runs.tcl

# ptat_core with vref and ramp: the ramp bench by hand, the power-down current and 20
# mismatch samples, recorded in tests/cases. RAMP_NETLIST=schematic runs them before
# vref and ramp are drawn, and the record says so.
RAMP_NETLIST ?= extracted

ramp-leak: netlist layout
	tclsh scripts/ramp_runs.tcl -netlist $(RAMP_NETLIST) -steps leak

ramp-runs: netlist layout
	tclsh scripts/ramp_runs.tcl -netlist $(RAMP_NETLIST) -record tests/cases/ramp_runs.txt

# the closed loop with the comparator: power-down, both start-up states, t_d over
# temperature and against the sizing, recorded in tests/cases
comp-runs: netlist layout
	tclsh scripts/comp_runs.tcl -record tests/cases/comp_runs.txt

# the whole loop's start-up at the crossings of the ranges and with mismatch, recorded
# in tests/cases
crossing-runs: netlist layout
	tclsh scripts/crossing_runs.tcl -record tests/cases/crossing_runs.txt

# the drawn capacitance on the comparator's delay path, from the extracted comparator,
# written into the spec's cmp_wiring
comp-wiring: netlist layout
	signoff extract signoff/wake33.toml comparator
	tclsh scripts/comp_wiring.tcl -write 1

# the ramp time at every trim code on the extracted cells, recorded in tests/cases
ramp-codes: netlist layout
	tclsh scripts/ramp_codes.tcl

# the core bench over the corners on the schematic, while designing
bench: $(SIZING) $(NETLISTS)
	$(THRSIZE) bench run -bench core -corner "tt slow_cold fast_hot" -vdd "3.0 3.3 3.6" -temp "-40 27 125"

# sweep inside one ngspice run against a run a point (a benchmark, not a test)
bench-cost: $(SIZING) $(NETLISTS)
	tclsh scripts/bench_cost.tcl

signoff: emit netlist layout
	signoff run signoff/wake33.toml

test: $(SIZING) $(NETLISTS)
	tclsh tests/all.tcl

clean:
	rm -rf build
