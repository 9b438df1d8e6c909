PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ldo.toml
DATA ?= bench/sweep.csv
CORNERS := tt ss ff
JOBS ?= 2

.PHONY: all deps typ corners crossings trim sweep test logic logic-bench flow signoff synth core clean

all: cosim synth

include mk/cosim.mk

# python packages, once per build folder
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole regulator at 27 C and 1.8 V
# signoff sim exits 1 on a missed row, so the target judges only that both runs gave their figures.
TYP_OUT := build/typ

typ: deps cosim
	-$(SIGNOFF) sim $(CONFIG) transient steady --corner tt --at vdd=1.8 -j $(JOBS) --out $(TYP_OUT)
	cat $(TYP_OUT)/spec/table.md
	$(PYTHON) -m measure.completed $(TYP_OUT)/spec transient steady

corners: cosim
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) transient steady unit_current aps_current assist_delay bias_loop --corner $$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) dz_offset --corner tt --samples 30

# each block's short benches at the crossings of the specification's ranges, outside CI;
# every crossing runs, and the target fails at the end if a row missed anywhere (doc/corners.md)
CROSSINGS := ss_hot ff_cold ff_low_supply ss_low_rc ff_high_rc
CROSSING_BENCHES := unit_current aps_current assist_delay assist_release dz_delay dz_hold array_climb

crossings:
	status=0; \
	for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) --out build/crossings/$$corner \
	    || { echo "crossings: a row missed or failed at $$corner"; status=1; }; \
	done; \
	exit $$status

trim:
	$(PYTHON) -m trim $(DATA)

# records bench/sweep.csv from the trim bench's tester sequence at tt
sweep:
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --at temp=27 --samples 0
	cp build/signoff/ldo.sim.trim/spec/trim/tt_temp_27.0/sweep.csv $(DATA)

test: deps
	$(PYTHON) -m pytest -q tests

# controller testbench in Icarus, on the RTL
CTRL_RTL := rtl/ldo_icg.sv rtl/ldo_flag_catch.sv rtl/ldo_ctrl.sv

# logic-bench exits 0 once the testbench has printed its figures, so that the sign-off judges
# them; logic also fails on any failure or unknown output
logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb.vvp tests/logic/tb_ldo_ctrl.sv $(CTRL_RTL)
	vvp -n build/logic/tb.vvp > build/logic/tb.log; status=$$?; cat build/logic/tb.log; exit $$status

logic: logic-bench
	grep -qx 'failures = 0' build/logic/tb.log
	grep -qx 'unknown_outputs = 0' build/logic/tb.log

# controller through the stock OpenROAD flow for sky130hd, in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# synthesised controller as kit cells, for the iq bench
synth: build/synth/ldo_ctrl.sp

build/synth/ldo_ctrl.sp: flow/synth.ys rtl/ldo_icg.sv rtl/ldo_flag_catch.sv rtl/ldo_ctrl.sv bench/gates_spice.py
	TMPDIR=/tmp yosys -q -s flow/synth.ys
	$(PYTHON) bench/gates_spice.py build/synth/ldo_ctrl.json \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
	  --top ldo_ctrl --name ldo_ctrl_gates --out $@

# drawn assist core in Magic, and its schematics without the wire-load estimates (cw_*)
# that the extraction replaces
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := assist_comp assist_driver ladder assist_core

core: build/layout/assist_core.gds $(CORE_CELLS:%=build/layout/%.spice)

# Each GDS comes from a fresh Magic, because a second gds write in one session dropped the
# resistors' implant (86/20) from cells that an earlier write had already output.

build/layout/assist_core.gds: layout/assist_core.tcl
	mkdir -p build/layout build/magic_home
	HOME=$(abspath build/magic_home) magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	for cell in $(CORE_CELLS); do \
	  echo "load $$cell; gds write $$cell.gds; quit -noprompt" | (cd build/layout && \
	    HOME=$(abspath build/magic_home) magic -dnull -noconsole -rcfile $(MAGIC_RC)) >> build/layout/magic.log 2>&1; \
	  test -s build/layout/$$cell.gds || { echo "core: no GDS for $$cell"; exit 1; }; \
	done

build/layout/%.spice: ip/%.spice
	mkdir -p build/layout
	grep -v '^cw_' $< > $@

signoff: cosim synth
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
