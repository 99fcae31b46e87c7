# Roavol build: netlists and layouts from source, then sign-off
CELLS := unitcap input_switch_msb vcm_switch cross_switch cdac sampler
SCHEMATICS := $(CELLS)
PYTHON := .venv/bin/python
TEST_WORKERS ?= 2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build schematics netlists layouts placement extracted sampler-views bench-parameters devices sizing-corners cdac-weights cdac-picture study signoff test venv clean

all: build signoff

build: schematics netlists placement layouts extracted bench-parameters

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# Schematics from the design file, compared with the committed ones by signoff
schematics: .venv/installed design/sampler.json
	$(PYTHON) -m roavol.schematic design/sampler.json build/cells

# Netlists of the committed schematics
netlists: $(SCHEMATICS:%=build/netlist/%.spice)

build/netlist/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $* cells build/netlist

layouts: $(CELLS:%=build/gds/%.gds)

# Placement table of the CDAC array, compared with the committed one by signoff
placement: .venv/installed design/sampler.json
	$(PYTHON) -m roavol.placement design/sampler.json build/layout/cdac_placement.txt

build/gds/cdac.gds: layout/cdac_placement.txt

# The sampler places the drawn arrays, and roavol.floorplan writes its wiring.
build/gds/sampler.gds: build/gds/cdac.gds roavol/floorplan.py roavol/sampler.py roavol/design.py .venv/installed

# The CDAC array's netlist as signoff extracts it, which its weights are read
# from, and the sampler's, which the wiring table is compared with
extracted: build/extracted/cdac.spice build/extracted/sampler.spice

build/extracted/cdac.spice: build/gds/cdac.gds cells/cdac.spice signoff/sampler.toml
	signoff extract signoff/sampler.toml cdac >build/log/extract_cdac.log 2>&1 || { tail -20 build/log/extract_cdac.log; exit 1; }
	@test -s $@ || { echo "no extracted netlist of cdac"; exit 1; }

build/extracted/sampler.spice: build/gds/sampler.gds cells/sampler.spice signoff/sampler.toml
	signoff extract signoff/sampler.toml sampler --out build/signoff/extract_sampler >build/log/extract_sampler.log 2>&1 \
		|| { tail -20 build/log/extract_sampler.log; exit 1; }
	@test -s $@ || { echo "no extracted netlist of sampler"; exit 1; }

build/design/sampler.tcl: design/sampler.json .venv/installed
	$(PYTHON) -m roavol.design design/sampler.json --tcl $@

# The sampler's committed schematic and netlist and its bench parameters, remade
# from the design file. The sampler's planted faults rebuild with it, so it
# does not wait for the Python environment.
sampler-views:
	$(PYTHON) -m roavol.schematic design/sampler.json cells
	tools/netlist.sh sampler cells cells
	$(PYTHON) -m roavol.design design/sampler.json --spice build/design/sampler.spice

# Bench parameters from the design file, included by the sampler's benches
bench-parameters: build/design/sampler.spice

build/design/sampler.spice: design/sampler.json .venv/installed
	$(PYTHON) -m roavol.design design/sampler.json --spice $@

build/gds/%.gds: layout/%.tcl layout/common.tcl build/design/sampler.tcl
	@mkdir -p build/log
	$(MAGIC) layout/$*.tcl </dev/null >build/log/$*.log 2>&1 || { tail -20 build/log/$*.log; exit 1; }
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

# nfet_01v8 tables committed under data/nfet_01v8
devices: .venv/installed
	$(PYTHON) -m roavol.device --all-corners --w 10u --l 0.15u
	$(PYTHON) -m roavol.device --all-corners --w 10u --l 0.18u

# Corner parameters of the sizer under data/sizing, measured on the design file
sizing-corners: .venv/installed layouts
	$(PYTHON) -m roavol.corners design/sampler.json --write

# Weights of the CDAC array under data/cdac, read from its extracted netlist
cdac-weights: .venv/installed build/extracted/cdac.spice
	$(PYTHON) -m roavol.weights build/extracted/cdac.spice --json data/cdac/weights.json

# Picture of the CDAC array's placement in doc/
cdac-picture: .venv/installed
	$(PYTHON) layout/placement_picture.py

# Fall-time study under study/, on the cores this make may run on. The plot is
# drawn even when the agreement misses its bar, and make then fails.
study: .venv/installed
	$(PYTHON) -m roavol.study run
	$(PYTHON) -m roavol.study agreement; status=$$?; $(PYTHON) study/plot.py && exit $$status

signoff: build
	signoff run signoff/sampler.toml

# Tests on two workers, each with its own run folders under build/test, after
# the build whose layouts and extractions the tests read
test: .venv/installed build
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --basetemp=build/test

clean:
	rm -rf build
