PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH=$(BIN):$$PATH MPLCONFIGDIR=$(CURDIR)/build/mpl
ECHO_RUN ?= build/signoff/sahel_echo.sim.echo/spec/echo/tt
AC_RUN ?= build/signoff/sahel_echo.sim.ac/spec/ac/tt
NOISE_RUN ?= build/signoff/sahel_echo.sim.noise/spec/noise/tt
MODEL_RUN ?= build/signoff/sahel_echo.sim.model/spec/model/tt
THD_RUN ?= build/signoff/sahel_echo.sim.thd/spec/thd/tt
TGC_GAIN_RUN ?= build/signoff/sahel_echo.sim.tgc_gain/spec/tgc_gain/tt
TGC_RAMP_RUN ?= build/signoff/sahel_echo.sim.tgc_ramp/spec/tgc_ramp/tt
OVERLOAD_CORNERS := tt ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/rx_*.py))
MERGED := $(patsubst build/gds/%.gds,build/merged/%.spice,$(LAYOUTS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: test pytest layout extract layout-plots signoff echo model-thd model-noise overload noise-breakdown cosim \
	datasheet-plots tgc-plots clean

test: pytest layout signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest: $(VENV)/ready
	$(RUN) python -m pytest -q tests

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py $(filter-out layout/rx_%.py,$(wildcard layout/*.py))
	mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# the drawn blocks as the benches simulate them: magic's merge of parallel fingers, with the
# junctions and mismatch multipliers of the fingers, checked net by net against the unmerged netlist
extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds cells/%.spice scripts/extract_merged.tcl scripts/merged_extraction.py
	rm -rf build/merged/$* && mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/scripts/extract_merged.tcl > extract.log 2>&1
	grep -q "^EXTRACTION FINISHED" build/merged/$*/extract.log || { tail build/merged/$*/extract.log; exit 1; }
	$(PYTHON) scripts/merged_extraction.py build $* cells/$*.spice build/merged/$*/merged.spice \
		build/merged/$*/unmerged.spice $@.new build/merged/$*/unmerged.named.spice
	$(PYTHON) scripts/merged_extraction.py check $@.new build/merged/$*/unmerged.named.spice
	mv $@.new $@

layout-plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do cell=$$(basename $$gds .gds); \
		$(PYTHON_EXE) scripts/plot_layout.py $$gds $$cell doc/$${cell}_layout.png 800 || exit 1; done

signoff: $(VENV)/ready layout extract cosim
	set -e; for config in $(CONFIGS); do $(RUN) signoff run $$config; done

echo: $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml echo --corner tt
	$(RUN) python scripts/plot_echo.py $(ECHO_RUN) doc/echo_tt.png

# transimpedance and noise curves of the datasheet, from the runs at tt and the model's noise record
datasheet-plots: $(VENV)/ready $(AC_RUN)/run.log $(NOISE_RUN)/run.log $(MODEL_RUN)/model_params.json
	$(RUN) python scripts/plot_datasheet.py $(AC_RUN) $(NOISE_RUN) $(MODEL_RUN) doc/records/model_noise_tt.csv doc

$(AC_RUN)/run.log: | $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml ac --corner tt

$(NOISE_RUN)/run.log: | $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml noise --corner tt

# long records on the model, with the transistors' figures at tt beside them
$(MODEL_RUN)/model_params.json: | $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml model --corner tt

# the time-gain chain's gain at every code and the ramp with the sequencer, at tt
tgc-plots: $(VENV)/ready $(TGC_GAIN_RUN)/run.log $(TGC_RAMP_RUN)/run.log
	$(RUN) python scripts/plot_tgc.py $(TGC_GAIN_RUN) $(TGC_RAMP_RUN) doc/tgc_tt.png

$(TGC_GAIN_RUN)/run.log: | $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml tgc_gain --corner tt

$(TGC_RAMP_RUN)/run.log: | $(VENV)/ready layout extract cosim
	$(RUN) signoff sim signoff/sahel_echo.toml tgc_ramp --corner tt

$(THD_RUN)/post.log: | $(VENV)/ready layout extract
	$(RUN) signoff sim signoff/sahel_echo.toml thd --corner tt

model-thd: $(MODEL_RUN)/model_params.json $(THD_RUN)/post.log
	mkdir -p doc/records
	anchor=$$(sed -n 's/^thd_a_dbc = //p' $(THD_RUN)/post.log); \
		$(RUN) python scripts/model.py thd-sweep $(MODEL_RUN)/model_params.json --anchor-dbc "$$anchor" \
		--out doc/records/model_thd_tt.md

model-noise: $(MODEL_RUN)/model_params.json
	mkdir -p doc/records
	$(RUN) python scripts/model.py noise-spectrum $(MODEL_RUN)/model_params.json \
		$$(cat $(MODEL_RUN)/noise_anchors.txt) --out doc/records/model_noise_tt.md

# range B at three times full scale, on the transistors; a failing corner does not stop the others
overload: $(VENV)/ready layout extract
	mkdir -p build/overload
	status=0; for corner in $(OVERLOAD_CORNERS); do \
		$(RUN) signoff sim records/sahel_echo_records.toml overload --corner $$corner \
			> build/overload/$$corner.log 2>&1 || status=1; cat build/overload/$$corner.log; done; exit $$status

# range B noise at 3 MHz by device group, on the schematic of every block, which keeps the devices' names
noise-breakdown: $(VENV)/ready
	status=0; for corner in tt ss_hot; do \
		$(RUN) signoff sim records/sahel_echo_records.toml noise_groups --corner $$corner --schematic \
			|| status=1; done; exit $$status

# the sequencer for ngspice's d_cosim, which runs it in Icarus (simulation="ivlng")
cosim: build/cosim/tgc_seq

build/cosim/tgc_seq: rtl/tgc_seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
