# limpid-sar make targets

CONFIG := signoff/limpid_sar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
# The tests and the layout script read PYTHON_EXE, so its default is exported.
PYTHON_EXE ?= /opt/eda/bin/python
export PYTHON_EXE

BENCHES := convert fir_notch power comparator_trim sampler model agreement
RECORDS := build/records
RECORD_PARAMETERS := $(RECORDS)/spec/model/typical_sample_1/model_parameters.txt

.PHONY: build rtl model-image netlist layout test pytest signoff demo venv linearity spectra notch-sweep spectrum plots tables $(BENCHES)

build: rtl model-image netlist layout

# Python environment from requirements.txt
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# sequencer for d_cosim
rtl: build/rtl/sar_sequencer.vvp

build/rtl/sar_sequencer.vvp: rtl/sar_sequencer.sv rtl/sar_sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s sar_sequencer_cosim rtl/sar_sequencer_cosim.sv rtl/sar_sequencer.sv

# real-number model with its testbench and the sequencer, compiled once for every model run
MODEL_SOURCES := model/model_testbench.sv model/sar_adc_model.sv rtl/sar_sequencer.sv
model-image: build/model/sources.sha256

build/model/sources.sha256: $(MODEL_SOURCES) | venv
	rm -rf build/model
	mkdir -p build/model
	verilator --binary --timing -j 1 --top-module model_testbench -Mdir build/model/objects -o model_testbench $(MODEL_SOURCES)
	mv build/model/objects/model_testbench build/model/model_testbench
	rm -rf build/model/objects
	$(PYTHON) -m limpid.model digest > $@

# generated array netlist, which must match the committed one
netlist: venv
	$(PYTHON) -m limpid.cdac_netlist build/cdac_array.spice
	cmp build/cdac_array.spice spice/cdac_array.spice

# drawn CDAC core, and its picture for the datasheet
layout: build/layout/cdac_core.gds

build/layout/cdac_core.gds: layout/cdac_core.py limpid/cdac_netlist.py spice/bank_sampler.spice spice/cdac_array.spice spice/cdac_core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/cdac_core.py

doc/cdac_core_layout.png: build/layout/cdac_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/cdac_core.py --png $@

test: build pytest signoff

pytest: venv
	$(PYTHON) -m pytest -v tests

# Run every configuration, even after one fails, and exit with the worst status.
signoff: venv
	@worst=0; \
	for config in $(CONFIGS); do \
		PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) run $$config; status=$$?; \
		echo "$$config: exit $$status"; \
		[ $$status -gt $$worst ] && worst=$$status; \
	done; \
	exit $$worst

# 4-tap converter rejecting a 1 MHz tone at typical
demo: build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) fir_notch --corner typical

$(BENCHES): build
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# model parameters of one typical part, from the model bench on the extracted core
# A row that the two samples miss does not stop the records, which list misses too.
$(RECORD_PARAMETERS): | build
	rm -rf $(RECORDS)
	-PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(SIGNOFF) sim $(CONFIG) model --corner typical --samples 2 --out $(RECORDS)
	test -f $@

# long records on the model, committed under doc/results
linearity: $(RECORD_PARAMETERS)
	$(PYTHON) -m limpid.model linearity $(RECORD_PARAMETERS) doc/results/linearity.txt

spectra: $(RECORD_PARAMETERS)
	$(PYTHON) -m limpid.model spectra $(RECORD_PARAMETERS) doc/results/spectra.txt

notch-sweep: $(RECORD_PARAMETERS)
	$(PYTHON) -m limpid.model notch-sweep $(RECORD_PARAMETERS) doc/results/notch_sweep.txt

spectrum: $(RECORD_PARAMETERS)
	$(PYTHON) -m limpid.model spectrum $(RECORD_PARAMETERS) doc/results/spectrum_no_filter.txt

# datasheet plots from the committed records
plots: venv
	$(PYTHON) -m limpid.datasheet plots --results doc/results --out doc

# results table from the whole sign-off, after make signoff
tables: venv
	$(PYTHON) -m limpid.datasheet tables build/signoff/limpid_sar build/signoff/cdac_core --out doc/results/rows.rst
