PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# the work tree comes first, so a patched copy of the project runs its own sources
RUN := PYTHONPATH=$(CURDIR) $(PY) -m badger_sizer
GDS := build/layout/cap_array_c1.gds build/layout/cap_array_c2.gds build/layout/image_filter.gds
CELLS := cap_array_c1 cap_array_c2 gm_unit integrator_x integrator_out drive bias image_filter
TABLES := build/gmid/tables.stamp

.PHONY: all venv model synthesize sweep study size netlist layout pictures check-rings extract measured trim signoff test clean

all: sweep netlist layout check-rings signoff

venv: $(VENV)/stamp

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# both regenerate committed files, which the tests compare with a fresh run
model: | $(VENV)/stamp
	$(RUN) model

synthesize: | $(VENV)/stamp
	$(RUN) synthesize

# the gm/ID tables, swept again when the sweep's code changes
sweep: $(TABLES)

$(TABLES): badger_sizer/gmid.py badger_sizer/kit.py badger_sizer/spice.py | $(VENV)/stamp
	$(RUN) sweep
	touch $@

# regenerates doc/gmid.rst, which a test compares with a fresh study
study: $(TABLES)
	$(RUN) study gmid

# regenerates design/image_filter.toml, which a test compares with a fresh run
size: $(TABLES)
	$(RUN) size

# regenerates design/measured.toml from the integrator, core and drive benches at every corner, on the extracted cells
measured: netlist layout
	signoff sim signoff/image_filter.toml integrator
	signoff sim signoff/image_filter.toml core
	signoff sim signoff/image_filter.toml drive
	$(RUN) measured build/signoff/image_filter.sim.integrator/spec/values.csv \
		--core build/signoff/image_filter.sim.core/spec/values.csv \
		--drive build/signoff/image_filter.sim.drive/spec/values.csv

# regenerates design/trim.toml from the front bench of every corner, or of CORNERS="tt ss_high"; outside CI, it
# takes minutes per corner
EMPTY :=
COMMA := ,
trim: netlist layout
	test -f design/trim.toml || $(RUN) trim --first-guess
	signoff sim signoff/image_filter.toml front --samples 0 \
		$(if $(CORNERS),--corner $(subst $(EMPTY) $(EMPTY),$(COMMA),$(strip $(CORNERS))))
	$(RUN) trim --workers 2 $(if $(CORNERS),--corner $(CORNERS))

netlist: | $(VENV)/stamp
	$(RUN) netlist

layout: | $(VENV)/stamp
	$(RUN) layout

# regenerates the cell pictures of doc/layout.rst
pictures: layout
	mkdir -p doc/layout
	$(RUN).pictures build/layout/gm_unit.gds gm_unit doc/layout/gm_unit.png
	for cell in integrator_x integrator_out drive bias image_filter; do \
		$(RUN).pictures --width 1600 build/layout/$$cell.gds $$cell doc/layout/$$cell.png || exit 1; \
	done

check-rings: | $(VENV)/stamp
	$(RUN) check-rings $(GDS)

extract: netlist layout
	signoff extract signoff/image_filter.toml $(CELLS)

signoff:
	signoff run signoff/image_filter.toml

test: extract $(TABLES) | $(VENV)/stamp
	$(PY) -m pytest -q

clean:
	rm -rf build
