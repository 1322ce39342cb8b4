# Renflo make targets

CONFIG := signoff/renflo.toml
BENCH ?= function
CORNER ?= tt

.PHONY: setup function bench test crossings clean

setup:
	bash tools/setup.sh

# main job: the function bench at the typical corner
function: setup
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make bench BENCH=clip CORNER=ss_cold
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the sign-off run, every bench at every corner, then the open items
test: setup
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# the crossings of the specification's ranges, run by hand outside CI
crossings: setup
	signoff run runs/crossings.toml

clean:
	rm -rf build
