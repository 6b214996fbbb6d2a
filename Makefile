# Every view of the primitive library, its tests and its sign-off.

VENV := .venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find tumbleslew -name '*.py' -o -name '*.j2')
export PYTHONPATH := $(CURDIR)

CELLS := pair_cmp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv netlists layouts test signoff clean pair-offset

all: netlists layouts

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

build/netlist/pair_cmp.spice: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m tumbleslew.netlist pair $@

build/gds/%.gds: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m tumbleslew.layout $* $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/primitives.toml

clean:
	rm -rf build

# The pair's offset at tt against the comparators' 8 mV design target, outside sign-off
pair-offset: build/netlist/pair_cmp.spice
	$(PYTHON) -m tumbleslew.sim.offset $< --limit 8
