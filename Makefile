# ----------------------------------------------------------------------
# Makefile  coxtalk flow
# ----------------------------------------------------------------------
PYTHON ?= .venv/bin/python
CELLS  ?= nand3_1 buf_8
CORNER ?= tt_025C_1v80
BUDGET ?=

VENV   := .venv/installed

budget_flag = $(if $(BUDGET),--budget $(BUDGET))

all: lib

# The stamp stands for the environment, because .venv/bin/python is a link
# whose target keeps the interpreter's own date.
$(VENV): pyproject.toml
	rm -rf .venv
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -e .
	touch $@

venv: $(VENV)

extract: $(VENV)
	$(PYTHON) -m coxtalk.cli extract $(CELLS) $(budget_flag)

lib: extract
	$(PYTHON) -m coxtalk.cli characterise $(CELLS) --corner $(CORNER) $(budget_flag)

test: $(VENV)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/coxtalk.toml

.PHONY: all venv extract lib test signoff
