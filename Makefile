# icecap-sizer: ldo_analog_rail from sizes to sign-off

NAME := ldo_analog_rail
BUILD := build/$(NAME)

# dynamic, the RC-coupled biasing of Fig. 2, or static, the bias mirrors before it (make static)
BIASING := dynamic
SCHEMATIC := xschem/$(NAME)$(if $(filter static,$(BIASING)),_static).sch

VENV := build/venv
PYTHON := $(VENV)/bin/python
SYSTEM_PYTHON ?= python3

# benches' post scripts call python3, which must be the project's own
export PATH := $(abspath $(VENV))/bin:$(PATH)

# a sizing that stops leaves no sizes.toml behind
.DELETE_ON_ERROR:

.PHONY: setup lut lut-benchmark design-lut model model-report psrr-paths design static netlist layout signoff sizing-study crossings test clean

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
DESIGN_TABLES := build/lut/$(notdir $(BUILD))
design-lut: design
	$(PYTHON) -m icecap.cli lut --design $(BUILD) --corners tt,ss,ff --out $(DESIGN_TABLES)

# predictions of the small-signal model at every corner, and its report against simulation (outside CI)
model: design-lut
	$(PYTHON) -m icecap.cli model $(BUILD) --tables $(DESIGN_TABLES)

model-report: design-lut
	$(PYTHON) doc/small_signal_model.py --tables $(DESIGN_TABLES) --out doc/small_signal_model.md

# the paths by which VIN reaches VOUT at 1 MHz, and the changes they suggest (outside CI)
psrr-paths: design-lut
	$(PYTHON) doc/psrr_paths.py --tables $(DESIGN_TABLES) -j $(SIGNOFF_JOBS) --out doc/dynamic_bias.md

# sizing from the specification and the tables; icecap lut builds a missing or stale table first and keeps the rest
LUT_TABLES := $(foreach corner,tt ss ff sf fs,build/lut/sky130A_$(corner).npz)
SIZER := size design lut lut_build lut_check paper spec spice netlist pdk model measure poles cli
SIZED_FROM := specs/$(NAME).toml $(SCHEMATIC) signoff/$(NAME).limits.toml benches/load_step.sp \
	$(foreach module,$(SIZER),src/icecap/$(module).py)
$(BUILD)/sizes.toml: $(SIZED_FROM) $(wildcard $(LUT_TABLES)) | setup
	$(PYTHON) -m icecap.cli lut
	$(PYTHON) -m icecap.cli size specs/$(NAME).toml -o $(BUILD) --model-tables $(DESIGN_TABLES) --biasing $(BIASING)

netlist: $(BUILD)/sizes.toml
	$(PYTHON) -m icecap.cli netlist $(BUILD)

layout: $(BUILD)/sizes.toml
	$(PYTHON) -m icecap.cli layout $(BUILD)

design: $(BUILD)/sizes.toml layout

# the cell with the static bias mirrors, in a folder of its own
static:
	$(MAKE) design BIASING=static BUILD=build/$(NAME)_static

signoff: design
	signoff run signoff/$(NAME).toml

# what Rc and Cc each buy, on schematic variants of the sized design (outside CI)
sizing-study: design
	$(PYTHON) doc/sizing.py -j $(SIGNOFF_JOBS) --out doc/sizing.md

# corner crossings, outside CI
comma := ,
CROSSINGS := sf_1v62_cold,sf_1v62_hot,sf_1v98_cold,sf_1v98_hot,fs_1v62_cold,fs_1v62_hot,fs_1v98_cold,fs_1v98_hot,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot,ff_hot_1v62
CROSSING_BENCHES := load_reg dc loop psrr startup ring load_step line_step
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

# two workers, each taking whole test files, so that a module's fixtures and work folders stay in one process
test: lut design design-lut
	$(PYTHON) -m pytest -n 2 --dist loadfile --durations=20

clean:
	rm -rf build
