PYTHON ?= python3.11
VENV := .venv
CHARLIB_VENV := .venv-charlib
JOBS ?= $(shell nproc)

.PHONY: setup lib test unit signoff report clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# CharLib pins numpy below 2, so the report's comparison has an environment of its own
$(CHARLIB_VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet -e '.[charlib]'
	touch $@

setup: $(VENV)/installed $(CHARLIB_VENV)/installed

lib: $(VENV)/installed
	$(VENV)/bin/python -m recap lib -j $(JOBS)
	$(VENV)/bin/python -m recap trees

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n $(JOBS)

signoff:
	signoff run signoff/recap.toml

report: $(VENV)/installed
	$(VENV)/bin/python -m recap report -j $(JOBS)

test: setup unit lib signoff report

clean:
	rm -rf build
