# chramp build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := sampler cdac dacdrv comparator ramp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CORNER ?= tt

.PHONY: all netlists logic model gates flow layout layout-png plots selftest-cases run test signoff pytest ramp-pair crossings clean

all: netlists logic model gates layout

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@test -s $@

layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/cdac.log
	@test -s $@

# outside CI: the README's picture of the array, through KLayout's Python module
layout-png: build/layout/cdac.gds
	$(PYTHON_EXE) layout/plot.py $< doc/cdac_layout.png

logic: build/rtl/sar_ctrl.vvp

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the model's image is compiled by Verilator, about 45 times faster than Icarus on a
# self-test run; tests/test_model.py holds it to Icarus's output on short runs
model: build/model/chramp_model

build/model/chramp_model: rtl/sar_ctrl.sv model/chramp_model.sv model/model_bench.sv
	@mkdir -p build/model
	verilator --binary --timing --sched-zero-delay -O3 -j 2 --top-module model_bench \
	  -Mdir build/model -o chramp_model $^ > build/model/verilator.log
	@test -x $@

gates: build/gates/sar_ctrl_gates.spice

build/gates/sar_ctrl_gates.spice: rtl/sar_ctrl.sv flow/synth.ys build/gates/sg13g2_ports.v
	ln -sfn $(STDCELL) build/gates/stdcell
	TMPDIR=/tmp yosys -q -l build/gates/synth.log -s flow/synth.ys
	@test -s $@

# sar_ctrl through the kit's OpenROAD flow in build/flow, slow and fast corners
flow:
	python3 flow/run.py

# signal pins of the kit's cells in the order of its SPICE, supplies left out
build/gates/sg13g2_ports.v: $(STDCELL)/spice/sg13g2_stdcell.spice
	@mkdir -p build/gates
	awk 'tolower($$1) == ".subckt" { pins = ""; \
	  for (i = 3; i <= NF; i++) if ($$i != "VDD" && $$i != "VSS") pins = pins (pins == "" ? "" : ", ") $$i; \
	  if (pins != "") printf "(* blackbox *)\nmodule %s (%s);\n  inout %s;\nendmodule\n", $$2, pins, pins }' $< > $@

# main job: the whole converter and the model at typical, codes against the
# designed transfer; the table fails when the run left no codes or the model's
RUN_OUT := build/signoff/run
RUN_LOG := $(RUN_OUT)/spec/convert/tt
run:
	@echo "run: building netlists, logic, model, gate netlist and unit array (make all)"
	@$(MAKE) --no-print-directory all
	@rm -rf $(RUN_OUT)
	@echo "run: convert bench at tt through signoff sim, about 5 minutes"
	@python3 benches/figures.py stages $(RUN_LOG) & stages=$$!; \
	signoff sim signoff/chramp.toml convert --corner tt --samples 0 --out $(RUN_OUT); status=$$?; \
	kill $$stages 2>/dev/null; exit $$status
	@echo "run: table of codes from $(RUN_LOG)"
	@SIGNOFF_DIR=$(RUN_LOG) python3 benches/figures.py table

test: all signoff pytest

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

pytest:
	python3 -m pytest -q tests

# outside CI, after make test: the datasheet's plots from that run's linearity, ramp and
# selftest benches
plots:
	python3 benches/plots.py doc

# outside CI: the self-test's model cases (shifts of 10.05 and 9.95 LSB, 3 sigma of offset
# each way, a drifting shift) on the built array at CORNER
selftest-cases: all
	signoff sim signoff/chramp.toml selftest_cases --corner $(CORNER)

# outside CI: the whole converter digitising its own ramp, shift off and on
ramp-pair: all
	signoff sim signoff/chramp.toml ramp_pair --corner tt

# outside CI: block benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings: all
	python3 benches/crossings.py 4

clean:
	rm -rf build
