# Every view of the primitive library and of the driver's blocks, their tests and their sign-off.

VENV := .venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find tumbleslew -name '*.py' -o -name '*.j2')
export PYTHONPATH := $(CURDIR)

CELLS := pair_cmp ring_nfet ring2_pfet mirror_bias legs_pfet follower_p
# driver blocks drawn so far, as schematics only
DRIVER_CELLS := bias_gen ref_ladder sensor_p sensor_vt sensor_n level_shift out_stage pre_driver ctrl_shift tap_gate cmp_n cmp_p
RING_CELLS := ring_nfet ring2_pfet
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(DRIVER_CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv netlists layouts ring-check test signoff clean pair-offset pictures crossings sense-study reference-figures code-plot code-study

all: netlists layouts

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)
layouts: $(LAYOUTS)

build/netlist/%.spice: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m tumbleslew.netlist $* $@

build/gds/%.gds: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m tumbleslew.layout $* $@

# Every GDS that holds a ring: each ring closed, contacted every 2 um and tied to its net
ring-check: $(RING_CELLS:%=build/gds/%.gds)
	$(PYTHON) -m tumbleslew.layout.ringcheck $^

# one worker a core; the tests that share the code sweep at tt run on one worker, so it runs once
test: all ring-check
	$(PYTHON) -m pytest -q -n $(shell nproc) --dist loadgroup tests

signoff: all ring-check
	signoff run signoff/primitives.toml
	signoff run signoff/driver.toml

clean:
	rm -rf build

# The pair's offset at tt against the comparators' 8 mV design target, outside sign-off
pair-offset: build/netlist/pair_cmp.spice
	$(PYTHON) -m tumbleslew.sim.offset $<

# The datasheet's picture of every cell
pictures: $(LAYOUTS)
	mkdir -p doc/img
	for cell in $(CELLS); do klayout -zz -r tumbleslew/layout/render.py -rd gds=build/gds/$$cell.gds -rd png=doc/img/$$cell.png || exit 1; done

# Every bench of the library at the crossings, outside CI, on the extracted cells, and the driver's
# blocks with each process against the resistor corners that the lock does not pair it with
crossings: all
	$(PYTHON) -m tumbleslew.sim.crossings signoff/primitives.toml pair_mc mirror legs follower --csv doc/crossings.csv -j 4
	$(PYTHON) -m tumbleslew.sim.crossings signoff/driver.toml bias_sensors ladder --resistors --supply vddio \
		--csv doc/crossings_driver.csv -j 2
	$(PYTHON) -m tumbleslew.sim.crossings signoff/driver.toml code_sweep power_up --supply vddio \
		--csv doc/crossings_output.csv -j 2
	$(PYTHON) -m tumbleslew.sim.crossings signoff/driver.toml comparator --resistors --supply vddio \
		--csv doc/crossings_comparators.csv -j 2

# The sense study over the grid and with mismatch, outside CI: taps, class table, budget and plot
sense-study: netlists
	$(PYTHON) -m tumbleslew.driver.sense_study -j 2

# the papers' figures recomputed, into the generated tables of doc/reference_figures.md
reference-figures: $(VENV)/installed
	$(PYTHON) doc/reference_figures.py

# every code's slew at the five corners, from the code sweep, into doc/code_sweep.csv and its plot
code-plot: netlists
	$(PYTHON) -m tumbleslew.driver.code_plot --csv doc/code_sweep.csv --png doc/img/code_sweep.png -j 5

# The code study outside CI: every code's slew over the grid from the first legs, the chosen legs and their
# own sweep, the code table, the drift figures and the P1b point
code-study: $(VENV)/installed
	$(PYTHON) -m tumbleslew.driver.code_study --start 2,4,8,8/2,4,8,8 -j 6
