PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH=$(BIN):$$PATH MPLCONFIGDIR=$(CURDIR)/build/mpl
ECHO_RUN := build/signoff/sahel_echo.sim.echo/spec/echo/tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/rx_*.py))

.PHONY: test pytest layout layout-plots signoff echo clean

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

layout-plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do cell=$$(basename $$gds .gds); \
		$(PYTHON_EXE) scripts/plot_layout.py $$gds $$cell doc/$${cell}_layout.png 800 || exit 1; done

signoff: $(VENV)/ready layout
	set -e; for config in $(CONFIGS); do $(RUN) signoff run $$config; done

echo: $(VENV)/ready
	$(RUN) signoff sim signoff/sahel_echo.toml echo --corner tt
	$(RUN) python scripts/plot_echo.py $(ECHO_RUN) doc/echo_tt.png

clean:
	rm -rf build
