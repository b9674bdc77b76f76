PYTHON ?= python3
CORNER ?= tt
CELLS_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: build gmid logic layout layout-png sim test signoff pending unit logic-sim crossings clean

build: gmid logic layout

gmid:
	$(PYTHON) scripts/gmid.py

# trim logic: kit-cell transistors for the static benches, and the gate-level netlist in Icarus for transients
logic: build/logic/weat_ctrl.spice build/logic/weat_ctrl_cosim.spice build/logic/weat_ctrl.vvp build/logic/weat_ctrl_params.spice

build/logic/weat_ctrl.json: rtl/weat_ctrl.sv scripts/synth.ys
	mkdir -p build/logic
	cp $(CELLS_LIB) build/logic/cells.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth.ys

# the phase register must stay binary, two flops
build/logic/weat_ctrl.spice: build/logic/weat_ctrl.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py build/logic/weat_ctrl.json $@ --flops phase=2

build/logic/weat_ctrl_cosim.spice: build/logic/weat_ctrl.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py build/logic/weat_ctrl.json $@ --flops phase=2 \
	  --cosim '$$ROOT/build/logic/weat_ctrl.vvp'

build/logic/weat_ctrl_params.spice: rtl/weat_ctrl.sv scripts/logic_params.py
	mkdir -p build/logic
	$(PYTHON) scripts/logic_params.py rtl/weat_ctrl.sv $@

# Icarus counts in seconds without a timescale, so one is compiled first
build/logic/weat_ctrl.vvp: build/logic/weat_ctrl.json Makefile
	printf '`timescale 1ns/1ps\n' > build/logic/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s weat_ctrl -o $@ build/logic/timescale.v \
	  $(CELLS_VERILOG)/primitives.v $(CELLS_VERILOG)/sky130_fd_sc_hd.v build/logic/weat_ctrl.v

# the drawn extractor core; signoff extracts it
layout: build/layout/weat_vtx_core.gds

build/layout/weat_vtx_core.gds: layout/vtx_core.py
	$(PYTHON) layout/vtx_core.py $@

# the committed plot of the drawn core
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: doc/vtx_core_layout.png

doc/vtx_core_layout.png: build/layout/weat_vtx_core.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@ --cell weat_vtx_core

sim: build
	signoff sim signoff/weat.toml wake --corner $(CORNER)

signoff: build
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config | tee build/$$(basename $$config .toml).verdict; \
	  tail -n 1 build/$$(basename $$config .toml).verdict | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

pending:
	@echo "--- signoff/pending ---"; cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb rtl/weat_ctrl.sv tests/logic/weat_ctrl_tb.sv
	vvp -n build/logic/tb | tee build/logic/tb.log
	iverilog -g2012 -o build/logic/tb_fast -Pweat_ctrl_tb.CLOCKS_PER_BIT=1 -Pweat_ctrl_tb.WAIT_CLOCKS=4 \
	  -Pweat_ctrl_tb.SETTLE_CLOCKS=4 rtl/weat_ctrl.sv tests/logic/weat_ctrl_tb.sv
	vvp -n build/logic/tb_fast | tee build/logic/tb_fast.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/tb.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/logic/tb_fast.log

# every part runs; the target fails at the end if any part failed
test: build
	@status=0; \
	$(MAKE) --no-print-directory pending || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory logic-sim || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

# the specification's crossings, once and outside CI; the table lands in build/crossings/table.md
crossings: build
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
