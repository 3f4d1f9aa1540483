# ----------------------------------------------------------------------
# Makefile  coxtalk flow
# ----------------------------------------------------------------------
PYTHON ?= .venv/bin/python
CELLS  ?= buf_8 nand3_1 a221oi_1 mux2i_1 ebufn_2 sdfxtp_1 inv_1 nand2_1 dfxtp_1
CORNER ?= tt_025C_1v80
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
BUDGET ?=
WORKERS ?= 2

# CI sample, fixed by name; signoff/coxtalk.toml has a [[rebuilt]] entry for each
SAMPLE := nand3_1 ebufn_2 inv_1
SAMPLE_WORKERS ?=

VENV   := .venv/installed

budget_flag = $(if $(BUDGET),--budget $(BUDGET))

all: lib wires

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

# Every cell is extracted, because signoff simulates each cell of the libraries.
sample: extract
	$(PYTHON) -m coxtalk.cli characterise $(SAMPLE) --corner $(CORNER) $(budget_flag) \
	    $(if $(SAMPLE_WORKERS),--workers $(SAMPLE_WORKERS))

# Wire parameters of every corner, and the datasheet page of tt
wires: $(VENV)
	$(PYTHON) -m coxtalk.cli wires $(CORNERS) $(budget_flag)

wires-doc: $(VENV)
	$(PYTHON) -m coxtalk.wires tt_025C_1v80 --doc docs/wires.md

# ABCD model against the converged ngspice ladder at tt, and its datasheet page
abcd-check: wires
	$(PYTHON) -m coxtalk.abcd_check --workers $(WORKERS) --doc docs/abcd-check.md

# 2pi, 4pi and 8pi ladders against the same ladders in ngspice and against the
# ABCD model, and the linear-driver case against the second paper's Table 1
ladders: wires
	$(PYTHON) -m coxtalk.ladder_check --workers $(WORKERS) --doc docs/ladders.md

# Holders of every cell at one corner, under build/drivers/
drivers: extract
	$(PYTHON) -m coxtalk.drivers $(CELLS) --corner $(CORNER) --workers $(WORKERS)

# The engine with the stage models of the pair against the cells and against the
# playback of the same tables on the converged ladder at tt, and its datasheet page
drivers-check: stages wires
	$(PYTHON) -m coxtalk.drivers $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS) \
	    --stages build/stages
	$(PYTHON) -m coxtalk.driver_check --workers $(WORKERS) --doc docs/drivers.md

# The transistor-level victim path through OpenSTA at one point per length against
# the engine with the stage models of its cells and the inv_1 receivers, and its
# datasheet page
REFERENCE_CELLS := buf_8 nand3_1

reference: extract wires
	$(PYTHON) -m coxtalk.stages $(REFERENCE_CELLS) inv_1 --corner $(CORNER) --workers $(WORKERS) $(budget_flag)
	$(PYTHON) -m coxtalk.drivers $(REFERENCE_CELLS) --corner $(CORNER) --workers $(WORKERS) \
	    --stages build/stages
	$(PYTHON) -m coxtalk.reference_check --workers $(WORKERS) --doc docs/reference.md

# Stage models of the pair's cells, their holders from their own sweeps, the stages
# with the outer steps halved, and the playback against the cells with its page
STAGE_CELLS := buf_8 nand3_1 inv_1

stages: extract
	$(PYTHON) -m coxtalk.stages $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS) $(budget_flag)

playback: stages wires
	$(PYTHON) -m coxtalk.drivers $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS)
	$(PYTHON) -m coxtalk.stages $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS) \
	    --outer-step 0.075 --out build/stages_halved --runs build/runs/stages_halved
	$(PYTHON) -m coxtalk.playback --workers $(WORKERS) --halved build/stages_halved \
	    --doc docs/stages.md

# The 200 um glitch with the victim held high, every stage model not left out against
# the cells, as CI runs it after the extraction and the wire tables
playback-ci:
	$(PYTHON) -m coxtalk.stages $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS) $(budget_flag)
	$(PYTHON) -m coxtalk.drivers $(STAGE_CELLS) --corner $(CORNER) --workers $(WORKERS) \
	    --stages build/stages
	$(PYTHON) -m coxtalk.playback --ci --workers $(WORKERS) $(budget_flag)
	$(PYTHON) -m coxtalk.driver_check --ci --workers $(WORKERS)

print-sample:
	@echo $(SAMPLE)

# Extraction modes: the RC and plain libraries and the three kit comparisons,
# under build/study/.  STUDY_CELLS narrows the cells that are characterised
# (the flip-flops take most of the time).  signoff reads the netlist of every
# cell of its configuration, so all of CELLS are extracted.  The RC and plain
# medians are reported, not gated, so a FAIL verdict (exit 1) goes on, while a
# configuration error (exit 2) stops the study.
STUDY_CELLS ?= $(CELLS)

study: $(VENV)
	$(PYTHON) -m coxtalk.cli extract $(CELLS)
	$(PYTHON) -m coxtalk.cli extract --mode rc $(CELLS)
	$(PYTHON) -m coxtalk.cli extract --mode plain $(CELLS)
	$(PYTHON) -m coxtalk.cli characterise $(STUDY_CELLS) --mode plain --corner $(CORNER) \
	    --out build/lib_plain/$(CORNER) --runs build/runs_plain
	$(PYTHON) -m coxtalk.cli characterise $(STUDY_CELLS) --mode rc --corner $(CORNER) \
	    --out build/lib_rc/$(CORNER) --runs build/runs_rc
	mkdir -p build/study
	signoff run signoff/coxtalk.toml --only reference
	cp build/signoff/coxtalk/models/reference.$(CORNER).csv build/study/reference.c.csv
	cp build/signoff/coxtalk/report.json build/study/report.c.json
	signoff run signoff/coxtalk.toml --only reference -D libroot=build/lib_rc -D extraction=extracted_rc \
	    || [ $$? -eq 1 ]
	cp build/signoff/coxtalk/models/reference.$(CORNER).csv build/study/reference.rc.csv
	cp build/signoff/coxtalk/report.json build/study/report.rc.json
	signoff run signoff/coxtalk.toml --only reference -D libroot=build/lib_plain -D extraction=plain \
	    || [ $$? -eq 1 ]
	cp build/signoff/coxtalk/models/reference.$(CORNER).csv build/study/reference.plain.csv
	cp build/signoff/coxtalk/report.json build/study/report.plain.json
	$(PYTHON) -m coxtalk.study --corner $(CORNER) \
	    --mode "C only" build/study/reference.c.csv build/study/report.c.json \
	    --mode "R and C" build/study/reference.rc.csv build/study/report.rc.json \
	    --mode "plain" build/study/reference.plain.csv build/study/report.plain.json \
	    > build/study/extraction-modes.md
	cat build/study/extraction-modes.md

# Kit comparison per arc class, from the last signoff run, with the plain
# libraries of the study beside it where `make study` has left them
REFERENCE   := build/signoff/coxtalk/models/reference.$(CORNER).csv
STUDY_PLAIN := build/study/reference.plain.csv
compare_flag = $(if $(wildcard $(STUDY_PLAIN)),--compare "kit schematic netlists" \
    $(STUDY_PLAIN) build/study/report.plain.json)

histograms: $(VENV)
	mkdir -p build/histograms
	$(PYTHON) -m coxtalk.histogram --corner $(CORNER) --csv $(REFERENCE) \
	    --report build/signoff/coxtalk/report.json --out build/histograms $(compare_flag) \
	    > build/histograms/kit-comparison.md
	cat build/histograms/kit-comparison.md

test: $(VENV)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/coxtalk.toml

.PHONY: all venv extract lib sample wires wires-doc abcd-check ladders drivers drivers-check reference stages playback playback-ci print-sample study histograms test signoff
