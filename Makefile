PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/indigo_redox.toml
CORE_CONFIG := signoff/indigo_integrator_core.toml
CROSSINGS_CONFIG := signoff/indigo_redox_crossings.toml
RECORDS_CONFIG := records/indigo_redox_records.toml
SEQUENCER := build/rtl/indigo_seq.vvp
CORE_GDS := build/gds/indigo_integrator_core.gds
GATES := build/gates/indigo_seq_gates.sp

.PHONY: build typ corners mismatch model cv plots records stale noise-check check test pending clean logic-bench layout drc lvs pex-sim plot

build: $(SEQUENCER) $(GATES) build/python.stamp $(CORE_GDS)

build/python.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --no-input -r requirements.txt
	touch $@

$(SEQUENCER): rtl/indigo_seq_timing.sv rtl/indigo_seq.sv rtl/indigo_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s indigo_seq_cosim -o $@ $^

# the flow's own synthesis step, then its netlist as kit cells for the power-down bench
build/gates/indigo_seq.v: rtl/indigo_seq_timing.sv rtl/indigo_seq.sv flow/config.mk flow/indigo_seq.sdc
	rm -rf build/gates/synth
	mkdir -p build/gates
	$(MAKE) -s -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/gates/synth) synth > build/gates/synth.log 2>&1 || (tail -20 build/gates/synth.log; false)
	cp build/gates/synth/results/ihp-sg13g2/indigo_seq/base/1_2_yosys.v $@

$(GATES): build/gates/indigo_seq.v indigo_redox/gates.py
	$(PYTHON) -m indigo_redox.gates $< $@

$(CORE_GDS): layout/indigo_integrator_core.py
	$(PYTHON_EXE) layout/indigo_integrator_core.py $@

layout: $(CORE_GDS)

# the kit's deck through signoff, then latch-up rule LU.b for every part of the N+ active
drc: layout
	signoff run $(CORE_CONFIG) --only drc
	$(PYTHON_EXE) layout/latchup.py $(CORE_GDS)

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

# the linearity bench with the extracted core in place of its schematic
pex-sim: build
	signoff sim $(CONFIG) linearity --corner tt

plot: layout
	$(PYTHON_EXE) layout/plot_layout.py $(CORE_GDS) doc/indigo_integrator_core.png

typ: build
	signoff sim $(CONFIG) channel_typ --corner tt

corners: build
	signoff run $(CONFIG) --only spec

mismatch: build
	signoff sim $(CONFIG) potentiostat_dc --corner tt --samples 30

# block fits and the transistor conversion at each corner, then the committed parameter file
model: build
	signoff sim $(CONFIG) model --corner tt,ss,ff -j 3 --out build/model
	$(PYTHON) -m indigo_redox.fit --collect build/model/spec/model/tt build/model/spec/model/ss build/model/spec/model/ff

# datasheet plots from the last make check, and the model's parameter file
plots: build/python.stamp
	$(PYTHON) -m indigo_redox.plots build/signoff/indigo_redox doc/plots

cv: build/python.stamp
	$(PYTHON) -m indigo_redox.cv --corner tt --plot doc/plots/cv_record.png

# the long records outside CI; their table goes to doc/records.md, misses too, and the
# digest of each record's sources to doc/records.digests.json beside it
RECORDS_RUN ?= make records
records: build
	signoff run $(RECORDS_CONFIG); status=$$?; \
	$(PYTHON) -m indigo_redox.records build/signoff/indigo_redox_records/spec/table.md "$(RECORDS_RUN)" doc/records.md --config $(RECORDS_CONFIG) && exit $$status

# the records whose sources changed since make records wrote their digests; a record is a
# report, and only a comparison that can't be made fails
stale: build/python.stamp
	$(PYTHON) -m indigo_redox.records --stale --config $(RECORDS_CONFIG)

# seeded transient against the estimate at tt, outside CI, after make model
noise-check: build/python.stamp
	$(PYTHON) benches/noise_check.py

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# every configuration at once, the core's and the crossings' logs printed after the channel's;
# the channel's job count is a multiple of three, so that its three planted faults share the
# cores evenly, and the crossings take one core beside it
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( (n + 2) / 3 * 3 )))
check: build test logic-gates
	signoff run $(CORE_CONFIG) -j 2 > build/core-signoff.log 2>&1 & core=$$!; \
	signoff run $(CROSSINGS_CONFIG) -j 1 > build/crossings-signoff.log 2>&1 & crossings=$$!; \
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS); channel=$$?; \
	wait $$core; core=$$?; \
	wait $$crossings; crossings=$$?; \
	cat build/core-signoff.log build/crossings-signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "stale records (doc/records.md):"; $(PYTHON) -m indigo_redox.records --stale --config $(RECORDS_CONFIG); stale=$$?; \
	test $$channel -eq 0 && test $$core -eq 0 && test $$crossings -eq 0 && test $$stale -eq 0

clean:
	rm -rf build

# sequencer testbench and reset test, figures as name = number
logic-bench: build/tb/indigo_seq_tb.vvp build/tb/indigo_seq_reset_tb.vvp
	vvp -n build/tb/indigo_seq_tb.vvp | tee build/tb/indigo_seq_tb.log
	vvp -n build/tb/indigo_seq_reset_tb.vvp | tee build/tb/indigo_seq_reset_tb.log
	grep -q '^failures = ' build/tb/indigo_seq_tb.log
	grep -q '^reset_unknowns = ' build/tb/indigo_seq_reset_tb.log

# the testbench again on the synthesised netlist, with the kit cells' Verilog models
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
logic-gates: build/gates/indigo_seq.v rtl/indigo_seq_timing.sv tb/indigo_seq_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -DFUNCTIONAL -s indigo_seq_tb -o build/tb/indigo_seq_gates_tb.vvp \
	  $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v rtl/indigo_seq_timing.sv $< tb/indigo_seq_tb.sv > build/tb/indigo_seq_gates_compile.log 2>&1 \
	  || (cat build/tb/indigo_seq_gates_compile.log; false)
	vvp -n build/tb/indigo_seq_gates_tb.vvp | tee build/tb/indigo_seq_gates_tb.log
	grep -q '^failures = 0$$' build/tb/indigo_seq_gates_tb.log

# the bench and reset test, then the sequencer's flow to a routed layout
.PHONY: logic logic-gates
logic: logic-bench logic-gates
	signoff sim $(CONFIG) flow --corner tt

build/tb/%.vvp: tb/%.sv rtl/indigo_seq_timing.sv rtl/indigo_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s $* -o $@ rtl/indigo_seq_timing.sv rtl/indigo_seq.sv $<
