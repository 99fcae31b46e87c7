# Roavol build: netlists and layouts from source, then sign-off
CELLS := unitcap input_switch_msb vcm_switch cross_switch
SCHEMATICS := $(CELLS) sampler
PYTHON := .venv/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build schematics netlists layouts sampler-views bench-parameters devices sizing-corners study signoff test venv clean

all: build signoff

build: schematics netlists layouts bench-parameters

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

# Fall-time study under study/, on the cores this make may run on. The plot is
# drawn even when the agreement misses its bar, and make then fails.
study: .venv/installed
	$(PYTHON) -m roavol.study run
	$(PYTHON) -m roavol.study agreement; status=$$?; $(PYTHON) study/plot.py && exit $$status

signoff: build
	signoff run signoff/sampler.toml

test: .venv/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
