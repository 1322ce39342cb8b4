# Renflo make targets

CONFIG := signoff/renflo.toml
BENCH ?= function
CORNER ?= tt
PYTHON_EXE ?= python3

.PHONY: setup function bench layout layout-plot test crossings light-load clean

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

# the sign-off run, every bench at every corner, then the open items
test: setup layout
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

clean:
	rm -rf build
