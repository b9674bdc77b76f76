PYTHON ?= python3
CORNER ?= tt
CELLS_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: build gmid logic layout layout-png model model-records sim test signoff pending unit logic-sim crossings clean flow wake-two-clock plots

build: gmid logic layout model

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
	  --cosim '$$ROOT/build/logic/weat_ctrl.vvp' --setting two_clock

# the two-clock setting, two clocks a bit with 8 clocks of wait and 6 of settle, runs beside the default in
# the co-simulated view, and a wake deck selects it with two_clock=1
TWO_CLOCK_PARAMS = CLOCKS_PER_BIT=2 WAIT_CLOCKS=8 SETTLE_CLOCKS=6
TWO_CLOCK = $(addprefix -G ,$(TWO_CLOCK_PARAMS))

build/logic/two_clock/weat_ctrl_two_clock.json: rtl/weat_ctrl.sv scripts/synth.ys build/logic/weat_ctrl.json
	mkdir -p build/logic/two_clock
	sed -e 's|build/logic/weat_ctrl|build/logic/two_clock/weat_ctrl_two_clock|g' -e 's|build/logic/synth|build/logic/two_clock/synth|g' \
	  -e 's|--top weat_ctrl$$|--top weat_ctrl $(TWO_CLOCK)|' -e 's|^write_verilog|rename weat_ctrl weat_ctrl_two_clock\nwrite_verilog|' \
	  scripts/synth.ys > build/logic/two_clock/synth.ys
	grep -q -- '$(TWO_CLOCK)' build/logic/two_clock/synth.ys
	TMPDIR=/tmp yosys -q -l build/logic/two_clock/synth.log -s build/logic/two_clock/synth.ys
	$(PYTHON) scripts/logic_netlist.py $@ build/logic/two_clock/weat_ctrl_two_clock.spice --top weat_ctrl_two_clock --flops phase=2

build/logic/weat_ctrl_settings.v: build/logic/weat_ctrl.json scripts/logic_netlist.py
	$(PYTHON) scripts/logic_netlist.py build/logic/weat_ctrl.json $@ --wrapper weat_ctrl_two_clock --setting two_clock

build/logic/weat_ctrl_params.spice: rtl/weat_ctrl.sv scripts/logic_params.py Makefile
	mkdir -p build/logic
	$(PYTHON) scripts/logic_params.py rtl/weat_ctrl.sv $@ --alternative two_clock $(TWO_CLOCK_PARAMS)

# Icarus counts in seconds without a timescale, so one is compiled first
build/logic/weat_ctrl.vvp: build/logic/weat_ctrl.json build/logic/two_clock/weat_ctrl_two_clock.json build/logic/weat_ctrl_settings.v Makefile
	printf '`timescale 1ns/1ps\n' > build/logic/timescale.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s weat_ctrl_settings -o $@ build/logic/timescale.v \
	  $(CELLS_VERILOG)/primitives.v $(CELLS_VERILOG)/sky130_fd_sc_hd.v build/logic/weat_ctrl.v \
	  build/logic/two_clock/weat_ctrl_two_clock.v build/logic/weat_ctrl_settings.v

# the drawn blocks; signoff extracts them
layout: build/layout/weat_vtx_core.gds build/layout/weat_buf.gds build/layout/weat_bias.gds build/layout/weat_dac.gds

build/layout/weat_vtx_core.gds: layout/vtx_core.py layout/kit.py
	$(PYTHON) layout/vtx_core.py $@

build/layout/weat_buf.gds: layout/buffer.py layout/kit.py
	$(PYTHON) layout/buffer.py $@

build/layout/weat_bias.gds: layout/bias.py layout/kit.py
	$(PYTHON) layout/bias.py $@

build/layout/weat_dac.gds: layout/trim_dac.py layout/kit.py scripts/dac_netlist.py
	$(PYTHON) layout/trim_dac.py $@

# the verilog-a model, for ngspice through osdi
model: build/model/weat.osdi

build/model/weat.osdi: model/weat.va
	mkdir -p build/model
	openvaf model/weat.va -o $@

# long records on the model, fitted by its bench at each corner; a corner that fails is recorded too
model-records: model
	@for corner in tt slow fast; do \
	  signoff sim signoff/weat.toml model --corner $$corner --out build/model/$$corner > build/model/$$corner.log 2>&1; \
	  echo $$? > build/model/$$corner.status; \
	done
	$(PYTHON) scripts/model_records.py build/model doc

# the committed plots of the drawn blocks
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-png: doc/vtx_core_layout.png doc/buffer_layout.png doc/trim_dac_layout.png doc/bias_layout.png

doc/vtx_core_layout.png: build/layout/weat_vtx_core.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@ --cell weat_vtx_core

doc/buffer_layout.png: build/layout/weat_buf.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@ --cell weat_buf

doc/trim_dac_layout.png: build/layout/weat_dac.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@ --cell weat_dac

doc/bias_layout.png: build/layout/weat_bias.gds scripts/layout_png.py
	$(LAYOUT_PYTHON) scripts/layout_png.py $< $@ --cell weat_bias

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
	mkdir -p build/logic/bench
	SIGNOFF_DIR=build/logic/bench $(PYTHON) benches/logic.py | tee build/logic/bench.log
	grep -Eq '^failures = 0$$' build/logic/bench.log
	grep -Eq '^reset_unknowns = 0$$' build/logic/bench.log

# the stock OpenROAD flow for the logic, routed and timed at slow and fast
flow:
	signoff sim signoff/weat.toml flow --corner tt

# the whole wake-up at the two-clock setting, every case of the wake rows, at three corners; outside CI
wake-two-clock: build
	mkdir -p build/wake_two_clock
	for corner in tt slow fast; do \
	  signoff sim signoff/weat.toml wake --corner $$corner --at two_clock=1 -j 2 --out build/wake_two_clock/$$corner \
	    | tee build/wake_two_clock/$$corner.log || exit 1; \
	done

# the wake-up plot of the datasheet, from a run at tt; outside CI
plots: build
	mkdir -p build/plots
	signoff sim signoff/weat.toml wake --corner tt --out build/plots/wake | tee build/plots/wake.log
	$(PYTHON) scripts/wake_plot.py build/plots/wake/spec/wake/tt/wake_waveform.txt doc/wake_transient.png \
	  --title "wake-up at tt, default setting, drawn blocks extracted (signoff sim wake --corner tt)"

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
