PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# the work tree comes first, so a patched copy of the project runs its own sources
RUN := PYTHONPATH=$(CURDIR) $(PY) -m badger_sizer
GDS := build/layout/cap_array_c1.gds build/layout/cap_array_c2.gds

.PHONY: all venv model synthesize netlist layout check-rings extract signoff test clean

all: netlist layout check-rings signoff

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

netlist: | $(VENV)/stamp
	$(RUN) netlist

layout: | $(VENV)/stamp
	$(RUN) layout

check-rings: | $(VENV)/stamp
	$(RUN) check-rings $(GDS)

extract: netlist layout
	signoff extract signoff/image_filter.toml cap_array_c1 cap_array_c2

signoff:
	signoff run signoff/image_filter.toml

test: extract | $(VENV)/stamp
	$(PY) -m pytest -q

clean:
	rm -rf build
