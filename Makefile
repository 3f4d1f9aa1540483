# ----------------------------------------------------------------------
# Makefile  coxtalk flow
# ----------------------------------------------------------------------
PYTHON ?= .venv/bin/python
CELLS  ?= nand3_1 buf_8
CORNER ?= tt_025C_1v80
BUDGET ?=

budget_flag = $(if $(BUDGET),--budget $(BUDGET))

all: lib

.venv/bin/python: pyproject.toml
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -e .

extract: .venv/bin/python
	$(PYTHON) -m coxtalk.cli extract $(CELLS) $(budget_flag)

lib: extract
	$(PYTHON) -m coxtalk.cli characterise $(CELLS) --corner $(CORNER) $(budget_flag)

test: .venv/bin/python
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/coxtalk.toml

.PHONY: all extract lib test signoff
