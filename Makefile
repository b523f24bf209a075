PYTHON ?= python3
VENV := build/venv
BIN := $(CURDIR)/$(VENV)/bin
RUN := PATH=$(BIN):$$PATH MPLCONFIGDIR=$(CURDIR)/build/mpl
ECHO_RUN := build/signoff/sahel_echo.sim.echo/spec/echo/tt

.PHONY: test pytest signoff echo clean

test: pytest signoff

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest: $(VENV)/ready
	$(RUN) python -m pytest -q tests

signoff: $(VENV)/ready
	$(RUN) signoff run signoff/sahel_echo.toml

echo: $(VENV)/ready
	$(RUN) signoff sim signoff/sahel_echo.toml echo --corner tt
	$(RUN) python scripts/plot_echo.py $(ECHO_RUN) doc/echo_tt.png

clean:
	rm -rf build
