PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/indigo_redox.toml
CORE_CONFIG := signoff/indigo_integrator_core.toml
RECORDS_CONFIG := signoff/indigo_redox_records.toml
SEQUENCER := build/rtl/indigo_seq.vvp
CORE_GDS := build/gds/indigo_integrator_core.gds

.PHONY: build typ corners mismatch model noise-check check test pending clean logic-bench layout drc lvs pex-sim plot

build: $(SEQUENCER) build/python.stamp $(CORE_GDS)

build/python.stamp: requirements.txt
	mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --no-input -r requirements.txt
	touch $@

$(SEQUENCER): rtl/indigo_seq.sv rtl/indigo_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s indigo_seq_cosim -o $@ $^

$(CORE_GDS): layout/indigo_integrator_core.py
	$(PYTHON_EXE) layout/indigo_integrator_core.py $@

layout: $(CORE_GDS)

drc: layout
	signoff run $(CORE_CONFIG) --only drc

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
	signoff run $(CONFIG) --only spec; a=$$?; signoff run $(RECORDS_CONFIG) --only spec; b=$$?; test $$a -eq 0 && test $$b -eq 0

mismatch: build
	signoff sim $(CONFIG) potentiostat_dc --corner tt --samples 30

model: build/python.stamp
	signoff sim $(CONFIG) model --corner tt

# seeded transient against the estimate at tt, outside CI, after make model
noise-check: build/python.stamp
	$(PYTHON) benches/noise_check.py

test: build/python.stamp
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# the three configurations at once, the logs of the core and of the long records
# printed after the channel's
check: build test
	signoff run $(CORE_CONFIG) > build/core-signoff.log 2>&1 & core=$$!; \
	signoff run $(RECORDS_CONFIG) > build/records-signoff.log 2>&1 & records=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$core; core=$$?; \
	wait $$records; records=$$?; \
	cat build/core-signoff.log build/records-signoff.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$channel -eq 0 && test $$core -eq 0 && test $$records -eq 0

clean:
	rm -rf build

# sequencer testbench and reset test, figures as name = number
logic-bench: build/tb/indigo_seq_tb.vvp build/tb/indigo_seq_reset_tb.vvp
	vvp -n build/tb/indigo_seq_tb.vvp | tee build/tb/indigo_seq_tb.log
	vvp -n build/tb/indigo_seq_reset_tb.vvp | tee build/tb/indigo_seq_reset_tb.log
	grep -q '^failures = ' build/tb/indigo_seq_tb.log
	grep -q '^reset_unknowns = ' build/tb/indigo_seq_reset_tb.log

build/tb/%.vvp: tb/%.sv rtl/indigo_seq.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s $* -o $@ rtl/indigo_seq.sv $<
