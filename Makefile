# Renflo make targets

CONFIG := signoff/renflo.toml
BENCH ?= function
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: setup function bench layout layout-plot model test crossings light-load model-records datasheet clean

setup:
	bash tools/setup.sh

# main job: the function bench at the typical corner
function: setup
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make bench BENCH=clip CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the drawn core, build/gds/renflo_core.gds, from the klayout.db script
layout:
	$(PYTHON_EXE) layout/renflo_core.py

# the committed picture of the drawn core (doc/renflo_core_layout.png)
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py

# the Verilog-A model, compiled for ngspice's OSDI interface
model: build/model/renflo.osdi

build/model/renflo.osdi: model/renflo.va
	mkdir -p build/model
	openvaf $< -o $@

# the sign-off run, every bench at every corner, then the open items
test: setup layout model
	python3 -m unittest discover -v -s tests -p "test_*.py"
	signoff run signoff/renflo_core.toml
	signoff run $(CONFIG)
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

# long records on the model at the five corners, outside CI: THD against level and
# the 20 ms clip records with OUT- at VSS and at AGND
model-records: setup layout model
	-signoff run runs/model_records.toml
	python3 tools/model_records.py --tables build/signoff/renflo-model-records/spec/values.csv \
	  runs/model/thd_level.csv runs/model_records.md

# the datasheet's table and curves from the last sign-off run, make light-load and
# make model-records
RUN_DATE = $$(date -u -r build/signoff/renflo/spec/values.csv +%F)
datasheet:
	python3 tools/datasheet_table.py --run "signoff run $(CONFIG), $(RUN_DATE)"
	mkdir -p build/model
	cp build/signoff/renflo/spec/model_agreement/tt/transistors/clip_wave.txt build/model/clip_wave_tt_transistor.txt
	cp build/signoff/renflo/spec/model_agreement/tt/model/clip_wave.txt build/model/clip_wave_tt_model.txt
	python3 tools/plots.py loop-gain --run "signoff run $(CONFIG), $(RUN_DATE)"
	python3 tools/plots.py common-mode --run "signoff run $(CONFIG), $(RUN_DATE)" \
	  --light-run "make light-load, $$(date -u -r build/signoff/renflo-light-load/spec/values.csv +%F)"
	python3 tools/plots.py thd-level --run "make model-records, $$(date -u -r runs/model/thd_level.csv +%F)"
	python3 tools/plots.py clip-waveform --run "model_agreement bench of signoff run $(CONFIG), $(RUN_DATE)"

clean:
	rm -rf build
