# Renflo make targets

CONFIG := signoff/renflo.toml
TRIM_CONFIG := signoff/renflo_trim.toml
BENCH ?= function
CORNER ?= tt

# The tools and tests run on the system's Python, whose packages come from Debian
# (tools/setup.sh). The layout scripts need the klayout module, which the EDA
# Python in /opt/eda has.
PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
ifeq ($(strip $(PYTHON_EXE)),)
PYTHON_EXE := $(firstword $(wildcard /opt/eda/bin/python3) python3)
endif
export PYTHON

GDS := build/gds/renflo_core.gds
OSDI := build/model/renflo.osdi
LAYOUT_NETLISTS := netlist/renflo_core.spice netlist/renflo_ota.spice netlist/renflo_cm_gm.spice \
  netlist/renflo_feedback.spice

# the model benches load the compiled model as well as the drawn core
BENCH_NEEDS := $(GDS) $(if $(filter model_%,$(BENCH)),$(OSDI))

.PHONY: setup function bench layout layout-plot model test crossings light-load records \
  thd-level thd-mechanisms model-records trim-records trim-record datasheet clean

setup:
	bash tools/setup.sh

# main job: the function bench at the typical corner
function: setup $(GDS)
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make bench BENCH=clip CORNER=ss_cold
bench: setup $(BENCH_NEEDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawn core, from the klayout.db script and the netlists it sizes from
layout: $(GDS)

$(GDS): $(wildcard layout/*.py) $(LAYOUT_NETLISTS)
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
	  { echo "layout: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE to a Python that has it" >&2; exit 1; }
	$(PYTHON_EXE) layout/renflo_core.py

# the committed picture of the drawn core (doc/renflo_core_layout.png)
layout-plot: $(GDS)
	$(PYTHON_EXE) layout/plot.py

# the Verilog-A model, compiled for ngspice's OSDI interface
model: $(OSDI)

$(OSDI): model/renflo.va
	mkdir -p build/model
	openvaf $< -o $@

# the sign-off run, every bench at every corner, then the open items
test: setup $(GDS) $(OSDI)
	$(PYTHON) -m unittest discover -v -s tests -p "test_*.py"
	signoff run signoff/renflo_core.toml
	signoff run $(CONFIG)
	signoff run $(TRIM_CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the crossings of the specification's ranges, run by hand outside CI
crossings: setup
	-signoff run runs/crossings.toml
	{ echo "Written by make crossings from signoff run runs/crossings.toml (schematic, the four crossings and tt)."; \
	  echo; cat build/signoff/renflo-crossings/spec/table.md; } > runs/crossings.md

# output common mode over the mismatch run with lighter loads, outside CI; the
# table is written to runs/light_load.md whether the rows pass or not
light-load: setup
	-signoff run runs/light_load.toml
	{ echo "Written by make light-load from signoff run runs/light_load.toml (schematic, tt, 30 mismatch samples)."; \
	  echo; cat build/signoff/renflo-light-load/spec/table.md; } > runs/light_load.md

# figures recorded at the five corners on the drawn core, outside CI: the clip at
# +8 dB, a short between the legs, the loops with 10 nF per leg and supply rejection
records: setup $(GDS)
	-signoff run runs/records.toml
	{ echo "Written by make records from signoff run runs/records.toml (extracted core, the five corners)."; \
	  echo; cat build/signoff/renflo-records/spec/table.md; } > runs/records.md

# THD of the drawn core at the five corners, outside CI: -20 to +3 dB at 1 kHz and
# full scale up to 20 kHz; JOBS=3 caps the run's cores
THD_VALUES := build/signoff/renflo-thd-level/spec/values.csv
thd-level: setup $(GDS)
	-signoff run runs/thd_level.toml $(if $(JOBS),-j $(JOBS))
	$(PYTHON) runs/thd_level.py --values $(THD_VALUES) --csv runs/thd_level.csv --markdown runs/thd_level.md \
	  --run "signoff run runs/thd_level.toml, $$(date -u -r $(THD_VALUES) +%F)"

# the THD mechanism study on the schematic at the five corners, outside CI
thd-mechanisms: setup
	-signoff run runs/thd_mechanisms.toml $(if $(JOBS),-j $(JOBS))
	$(PYTHON) runs/thd_mechanisms.py build/signoff/renflo-thd-mechanisms/spec/values.csv runs/thd_mechanisms.md

# long records on the model at the five corners, outside CI: THD against level and
# frequency, and the 20 ms clip records with OUT- at VSS and at AGND
model-records: setup $(GDS) $(OSDI)
	-signoff run model/records.toml $(if $(JOBS),-j $(JOBS))
	$(PYTHON) model/records.py --tables build/signoff/renflo-model-records/spec/values.csv \
	  model/thd_level.csv model/records.md model/thd_frequency.csv

# the trim search over the mismatch run with 10 m of cable at 1 MHz and at 500 kHz, outside
# CI, and its record; the 100 pF row of the record comes from TRIM_MAIN when that folder
# holds a run of the trim_search bench. make trim-record rewrites the record alone.
TRIM_OUT ?= build/signoff/renflo-trim-search
TRIM_MAIN ?= build/signoff/renflo_trim
TRIM_MAIN_RUN ?= signoff run $(TRIM_CONFIG)
trim-records: setup $(GDS)
	-signoff run runs/trim_search.toml -j $(or $(JOBS),3) --out $(TRIM_OUT)
	$(MAKE) trim-record

trim-record:
	$(PYTHON) runs/trim_records.py --markdown runs/trim_search.md \
	  --run $(TRIM_OUT)/spec "signoff run runs/trim_search.toml" \
	  $(if $(wildcard $(TRIM_MAIN)/spec/values.csv),--run $(TRIM_MAIN)/spec "$(TRIM_MAIN_RUN)")

# the datasheet's table and curves from the last sign-off run, make light-load,
# make model-records and make thd-level
RUN_DATE = $$(date -u -r build/signoff/renflo/spec/values.csv +%F)
TRIM_RUN_DATE = $$(date -u -r build/signoff/renflo_trim/spec/values.csv +%F)
# rows whose benches simulate one trim block alone, on its schematic
TRIM_BLOCK_ROWS = trim_dac_monotonic trim_dac_step trim_dac_current trim_dac_idle_current trim_comp_cap \
  trim_comp_decisions trim_comp_current trim_comp_disabled_current level_up_vccd_absent level_up_vccd_lost \
  level_down_delay trim_load_leakage_vss trim_load_leakage_vdd trim_load_resistance
MODEL_RUN = make model-records, $$(date -u -r model/thd_level.csv +%F)
THD_RUN = make thd-level, $$(date -u -r runs/thd_level.csv +%F)
datasheet: setup
	$(PYTHON) doc/datasheet_table.py --run "signoff run $(CONFIG), $(RUN_DATE)" \
	  $(foreach row,$(TRIM_BLOCK_ROWS),--row-netlist "$(row)=schematic") \
	  --row-netlist "trim_logic=RTL in Icarus" --row-netlist "trim_reset=RTL in Icarus" \
	  $(foreach row,trim_flow_violations trim_setup_slack trim_hold_slack,--row-netlist "$(row)=routed controller")
	$(PYTHON) doc/datasheet_table.py --values build/signoff/renflo_trim/spec/values.csv --config $(TRIM_CONFIG) \
	  --output doc/datasheet_trim_rows.rst --run "signoff run $(TRIM_CONFIG), $(TRIM_RUN_DATE)" \
	  --netlist "extracted core, trim blocks schematic, controller in Icarus"
	mkdir -p build/model
	cp build/signoff/renflo/spec/model_agreement/tt/transistors/clip_wave.txt build/model/clip_wave_tt_transistor.txt
	cp build/signoff/renflo/spec/model_agreement/tt/model/clip_wave.txt build/model/clip_wave_tt_model.txt
	$(PYTHON) doc/plots.py loop-gain --run "signoff run $(CONFIG), $(RUN_DATE)"
	$(PYTHON) doc/plots.py common-mode --run "signoff run $(CONFIG), $(RUN_DATE)" \
	  --light-run "make light-load, $$(date -u -r build/signoff/renflo-light-load/spec/values.csv +%F)"
	$(PYTHON) doc/plots.py thd-level --run "$(MODEL_RUN)" --transistor-run "$(THD_RUN)" \
	  --agreement-run "signoff run $(CONFIG), $(RUN_DATE)"
	$(PYTHON) doc/plots.py thd-frequency --run "$(MODEL_RUN)" --transistor-run "$(THD_RUN)" \
	  --agreement-run "signoff run $(CONFIG), $(RUN_DATE)"
	$(PYTHON) doc/plots.py clip-waveform --run "model_agreement bench of signoff run $(CONFIG), $(RUN_DATE)"

clean:
	rm -rf build
