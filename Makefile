PYTHON ?= python3.11
VENV := .venv
JOBS ?= $(shell nproc)

.PHONY: lib test unit signoff report clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

lib: $(VENV)/installed
	$(VENV)/bin/python -m recap lib -j $(JOBS)

unit: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q -n $(JOBS)

signoff:
	signoff run signoff/recap.toml

report: $(VENV)/installed
	$(VENV)/bin/python -m recap report -j $(JOBS)

test: unit lib signoff report

clean:
	rm -rf build
