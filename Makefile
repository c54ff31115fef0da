# snipe-rail

CORNER ?= tt
CONFIG := signoff/ldo.toml
CROSSINGS := crossings/crossings.toml
BENCHES := iq window codes step_up step_down loop buffer_loop burst startup detect hysteresis
PYTHON ?= python3

.PHONY: all netlists layout picture wiring core check unit signoff pending blocks crossings drawn wiring_crossing rules demo $(BENCHES)

all: netlists layout

# Generated netlists
netlists: spice/ldo_ctrl.sp spice/dac.sp

spice/ldo_ctrl.sp: rtl/ldo_ctrl.sv tools/ctrl_netlist.sh tools/ctrl_spice.py
	tools/ctrl_netlist.sh

spice/dac.sp: tools/gen_dac.py
	$(PYTHON) tools/gen_dac.py

# Drawn core
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

layout: build/layout/ldo_core.gds

build/layout/ldo_core.gds: layout/ldo_core.py
	$(KLAYOUT) -r layout/ldo_core.py

picture: build/layout/ldo_core.gds
	$(KLAYOUT) -r tools/layout_png.py

# Wiring of the drawn core on the schematic's nets
wiring: layout
	signoff extract signoff/core.toml
	$(PYTHON) tools/core_wiring.py build/extracted/ldo_core.spice spice/core_wiring.sp

# DRC, LVS, extraction and the core's own bench
core: layout
	signoff run signoff/core.toml -j 2

# Tests: regenerate, compare, unit tests, whole sign-off, open items
check:
	tools/ctrl_netlist.sh
	$(PYTHON) tools/gen_dac.py
	$(MAKE) wiring
	git diff --exit-code -- spice/ldo_ctrl.sp spice/dac.sp spice/core_wiring.sp
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff
	$(MAKE) rules
	$(MAKE) pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each with its wall time in the log
signoff: netlists layout
	@failed=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config -j $$(nproc) || failed=1; \
	  echo "$$config: wall time $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$failed

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# One bench at one corner: make burst CORNER=slow_cold
$(BENCHES): netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Block testbenches at one corner: make blocks CORNER=fast_hot_low_supply
blocks: netlists
	signoff sim $(CROSSINGS) bias dac ctrl --corner $(CORNER) -j 2

# Shortest bench of each block at every corner and crossing, outside CI, then the table in doc/
crossings: netlists
	signoff run $(CROSSINGS) -j 2; status=$$?; \
	$(PYTHON) tools/crossings_table.py $(CROSSINGS) build/signoff/crossings doc/crossings_table.rst && exit $$status

# Readout burst on the core extracted from the drawn layout, outside CI
drawn: netlists layout
	signoff run crossings/drawn.toml -j 2

# Burst profile at tt with every wiring capacitance of the drawn core doubled, outside CI
wiring_crossing: netlists
	-signoff sim $(CONFIG) burst --corner tt --at wiring=2 --out build/signoff/wiring_crossing

# Latch-up tie reach and wide-metal spacing of the drawn core
rules:
	$(PYTHON) layout/rules.py build/layout/ldo_core.gds ldo_core

# Main job: the burst profile at tt, code 8, with a plot of the rail and both devices
demo: netlists
	@echo "running the burst profile at tt, code 8 (about 9 minutes)"
	-signoff sim $(CONFIG) burst --corner tt
	@echo "drawing the rail and both device currents"
	$(PYTHON) tools/plot_burst.py build/signoff/ldo.sim.burst/spec/burst/tt build/burst_tt.png
