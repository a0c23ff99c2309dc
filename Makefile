# ------------------------------------------------------------------------------
# Makefile   Netlists, sample build, libraries and checks
# ------------------------------------------------------------------------------

VENV      ?= .venv
PYTHON    ?= $(VENV)/bin/python
FORTICK   ?= PYTHONPATH=$(CURDIR) $(PYTHON) -m fortick.cli
JOBS      ?= $(shell nproc)
CORNERS   := --corner tt_025C_1v80 --corner tt_105C_1v62
SAMPLED   := tt_105C_1v62
SAMPLE    := build/sample

SHELL     := /bin/bash

.PHONY: venv extract sample libraries test check check-sample check-digest clean

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

# The package is installed in editable form, which points at the folder that made the
# environment. FORTICK runs the package of this folder instead, so that a copy of the
# project, as signoff makes for a fault, runs its own code.

$(VENV)/bin/fortick: pyproject.toml
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"

venv: $(VENV)/bin/fortick

# ------------------------------------------------------------------------------
# Netlists from the kit's layout
# ------------------------------------------------------------------------------

extract:
	signoff extract signoff/fortick.toml

# ------------------------------------------------------------------------------
# CI sample, characterised from scratch
# ------------------------------------------------------------------------------

# The sample runs at the corner of the locked sample limits. Its constraint searches start from
# the committed library's values and keep its grid, and a seed only places trials. The kit
# comparison stays with the committed tt_025C_1v80 library in the libraries' sign-off.
sample: venv extract
	time $(FORTICK) characterise --corner $(SAMPLED) --cells sample --build $(SAMPLE) -j $(JOBS) \
	    --seed-library liberty/sky130_fd_sc_hd__$(SAMPLED).lib --seed-grid --skip-spent-centres
	$(FORTICK) liberty --corner $(SAMPLED) --cells sample --build $(SAMPLE) --out $(SAMPLE)/liberty

# ------------------------------------------------------------------------------
# Committed libraries and their sample cut
# ------------------------------------------------------------------------------

libraries: venv extract
	$(FORTICK) characterise $(CORNERS) --cells all --build build -j $(JOBS)
	$(FORTICK) liberty $(CORNERS) --cells all --build build --out liberty
	$(FORTICK) sample --source liberty --out liberty/sample
	$(FORTICK) report $(CORNERS) --build build --out reports/characterisation.md

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv
	time $(PYTHON) -m pytest -q

check-sample: venv
	$(FORTICK) sample --check --source liberty --out liberty/sample

# Hashes the method files of this tree, so it runs from the project's root
check-digest: venv
	$(FORTICK) digest --check liberty liberty/sample

# Both configurations run whole, and the target fails when either does.
check: test sample check-sample check-digest
	status=0; \
	time signoff run signoff/sample.toml || status=1; \
	time signoff run signoff/fortick.toml || status=1; \
	exit $$status

clean:
	rm -rf build
