# icecap-sizer: ldo_analog_rail from sizes to sign-off

NAME := ldo_analog_rail
BUILD := build/$(NAME)
VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3

# benches' post scripts call python3, which must be the project's own
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup lut lut-benchmark design-lut model model-report design netlist layout signoff crossings test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# device tables at the five process corners; up-to-date tables are kept
lut: setup
	$(PYTHON) -m icecap.cli lut

# speed of the tables against one ngspice start a device and length, outside CI
lut-benchmark: setup
	$(PYTHON) benchmarks/lut_speed.py

# tables at the lengths and widths of the design, at the processes of the corner table, for the model
DESIGN_TABLES := build/lut/$(NAME)
design-lut: netlist
	$(PYTHON) -m icecap.cli lut --design $(BUILD) --corners tt,ss,ff --out $(DESIGN_TABLES)

# predictions of the small-signal model at every corner, and its report against simulation (outside CI)
model: design-lut
	$(PYTHON) -m icecap.cli model $(BUILD) --tables $(DESIGN_TABLES)

model-report: design-lut
	$(PYTHON) doc/small_signal_model.py --tables $(DESIGN_TABLES) --out doc/small_signal_model.md

netlist: setup
	mkdir -p $(BUILD)
	cp design/$(NAME)/sizes.toml $(BUILD)/sizes.toml
	$(PYTHON) -m icecap.cli netlist $(BUILD)

layout: netlist
	$(PYTHON) -m icecap.cli layout $(BUILD)

design: netlist layout

signoff: design
	signoff run signoff/$(NAME).toml

# corner crossings, outside CI
comma := ,
CROSSINGS := sf_1v62_cold,sf_1v62_hot,sf_1v98_cold,sf_1v98_hot,fs_1v62_cold,fs_1v62_hot,fs_1v98_cold,fs_1v98_hot,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot,ff_hot_1v62
CROSSING_BENCHES := load_reg dc loop psrr startup ring
SIGNOFF_JOBS ?= 2
CROSSING_RUN := signoff sim signoff/crossings.toml $(CROSSING_BENCHES) --schematic --samples 0 --corner CROSSING --out build/signoff/crossings/CROSSING -j $(SIGNOFF_JOBS)

# run each crossing on its own, because signoff leaves a row out of its table when any of its runs fails, and
# signoff sim exits 1 on a missed row, so the status is held until the report is written
crossings: design
	rm -rf build/signoff/crossings; status=0; \
	for crossing in $(subst $(comma), ,$(CROSSINGS)); do \
		$(subst CROSSING,$$crossing,$(CROSSING_RUN)) || status=1; \
	done; \
	$(PYTHON) -m icecap.crossings signoff/crossings.toml build/signoff/crossings doc/crossings.md \
		--corners $(CROSSINGS) --benches $(CROSSING_BENCHES) --command '$(CROSSING_RUN), once for each crossing' && exit $$status

test: netlist lut design-lut
	$(PYTHON) -m pytest

clean:
	rm -rf build
