# cuplay: make (views), make test (tables, sizing, OTA netlist, pytest, views, own checks, sign-off, pending list)

PYTHON ?= python3
VENV := .venv
PY := PYTHONPATH=src $(VENV)/bin/python
SWEEP := tests/cases/primitives_sweep.yaml

.PHONY: all venv views check update-views signoff lut size update-sizing netlist noise op-table offset cm-step mc test clean

all: views

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q ".[test]"
	touch $@

venv: $(VENV)/.installed

views: venv
	$(PY) -m cuplay.build $(SWEEP) --out build

# view size, pins across views, matched-group centroids and dummies, guard rings, implants; all run before the verdict
check: views
	status=0; \
	$(PY) -m cuplay.checks.view_size $(SWEEP) --built build || status=1; \
	$(PY) -m cuplay.checks.pins $(SWEEP) --built build || status=1; \
	$(PY) -m cuplay.checks.centroid $(SWEEP) --built build || status=1; \
	$(PY) -m cuplay.checks.guard_ring $(SWEEP) --built build || status=1; \
	$(PY) -m cuplay.checks.implant $(SWEEP) --built build || status=1; \
	exit $$status

# committed SPICE and LEF views; sign-off's rebuilt check compares them with build/
update-views: views netlist
	rm -f views/spice/*.spice views/lef/*.lef
	cp build/spice/*.spice views/spice/
	cp build/lef/*.lef views/lef/

signoff: views
	$(MAKE) size netlist
	signoff run signoff/primitives.toml
	signoff run signoff/fc_ota.toml

# gm/ID tables at the 15 corners, rebuilt when the characteriser or the corners change
build/lut/done: src/cuplay/sizing/lut.py src/cuplay/sizing/ngspice.py signoff/fc_ota.limits.toml | venv
	$(PY) -m cuplay.sizing.lut --out build/lut
	touch $@

lut: venv build/lut/done

size: lut
	$(PY) -m cuplay.blocks.fc_ota.sizing --out build/size

# the committed report; make test compares it with the one just built
update-sizing: size
	cp build/size/fc_ota_sizing.rst doc/fc_ota_sizing.rst

# OTA SPICE views from the sizes that make size wrote last
netlist: venv
	$(PY) -m cuplay.blocks.fc_ota.netlist --sizes build/size/fc_ota.json --out build/spice

# generated reports from the schematic at tt_27, through signoff sim
noise: netlist
	$(PY) -m cuplay.blocks.fc_ota.noise_report --out doc/fc_ota_noise.rst

op-table: netlist
	$(PY) -m cuplay.blocks.fc_ota.op_table --out doc/fc_ota_op_table.rst

# each device's share of the input offset and output common-mode error, plain ngspice at tt_27
offset: netlist
	$(PY) -m cuplay.blocks.fc_ota.offset_report --out doc/fc_ota_offset.rst --runs build/offset --jobs $$(nproc)

# common-mode step and the sense node's doublet at the 15 corners, plain ngspice, outside CI
cm-step: netlist
	$(PY) -m cuplay.blocks.fc_ota.cm_step --out doc/fc_ota_cm_step.rst --plot doc/fc_ota_cm_step.svg \
		--runs build/cm_step --jobs $$(nproc)

# mismatch figures over 500 fixed-seed samples at tt_27 beside CI's 30, through signoff sim, outside CI
mc: netlist
	$(PY) -m cuplay.blocks.fc_ota.mc_report --out doc/fc_ota_mc.rst --runs build/mc --jobs $$(nproc)

test: venv
	$(MAKE) size
	cmp build/size/fc_ota_sizing.rst doc/fc_ota_sizing.rst || \
		{ echo "doc/fc_ota_sizing.rst differs from the report just built (make update-sizing)"; exit 1; }
	$(MAKE) netlist
	$(PY) -m pytest -q
	$(MAKE) check
	status=0; signoff run signoff/primitives.toml -v || status=$$?; \
	signoff run signoff/fc_ota.toml -v || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
