# ------------------------------------------------------------------------------
# Makefile   Library build and checks
# ------------------------------------------------------------------------------

PYTHON    ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python
CELLS     := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 \
             sg13g2_slgcp_1
SPOTS     := sg13g2_sdfbbp_1 sg13g2_slgcp_1
SAMPLE    := sg13g2_dfrbp_1
KIT_CELLS := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_sdfbbp_1 sg13g2_dlhq_1 sg13g2_dllrq_1 \
             sg13g2_slgcp_1
ARC_CELLS ?= $(KIT_CELLS)

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

REBUILT   := D setup_rising fall

.PHONY: library check tests discovery arcs sample spots rewrite rebuild compare signoff pending

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# CELLS=... on the command line builds those cells alone. Discovery and the arc
# report still cover every kit cell, because reports/arcs_vs_kit.md holds them all.
library: $(VENV)/installed
	$(PY) -m jigsaw discover $(KIT_CELLS)
	$(PY) -m jigsaw arcs $(KIT_CELLS) --report reports/arcs_vs_kit.md
	$(PY) -m jigsaw library $(CELLS)

# Every step runs, so that the pending list prints after a failure too
check: $(VENV)/installed
	@status=0; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory discovery ARC_BUDGET=ci_arcs || status=1; \
	$(MAKE) --no-print-directory arcs || status=1; \
	$(MAKE) --no-print-directory sample || status=1; \
	$(MAKE) --no-print-directory spots || status=1; \
	$(MAKE) --no-print-directory rebuild || status=1; \
	$(MAKE) --no-print-directory paths || status=1; \
	$(MAKE) --no-print-directory corner-netlists || status=1; \
	$(MAKE) --no-print-directory corners-recheck || status=1; \
	$(MAKE) --no-print-directory residual-generator || status=1; \
	$(MAKE) --no-print-directory residual-recheck || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

tests: $(VENV)/installed
	$(PY) -m pytest -q

discovery: $(VENV)/installed
	$(PY) -m jigsaw discover $(ARC_CELLS) $(if $(ARC_BUDGET),--budget $(ARC_BUDGET))

arcs: $(VENV)/installed
	$(PY) -m jigsaw arcs $(ARC_CELLS)

sample: $(VENV)/installed
	$(PY) -m jigsaw sample $(SAMPLE)

# One grid point of every table of these cells run again into build/lib
spots: $(VENV)/installed
	@status=0; for cell in $(SPOTS); do $(PY) -m jigsaw sample $$cell --spots || status=1; done; \
	exit $$status

# Whole timed paths in OpenSTA against ngspice, writing reports/timed_paths.md
.PHONY: paths
paths: $(VENV)/installed
	$(PY) -m jigsaw paths

# Systematic gate-length corners of each cell at the reference pair, with the interior points
# of the cells that spec/method.toml names, then at the pair where the two leading pins of
# setup, and of hold, are closest; then reports/corners.md from the rows
CORNER_CELLS ?= $(KIT_CELLS)
.PHONY: corners corner-netlists corners-recheck corners-answer
corners: $(VENV)/installed
	@status=0; for cell in $(CORNER_CELLS); do \
	  $(PY) -m jigsaw corners $$cell || status=1; \
	  $(PY) -m jigsaw corners $$cell --closest setup || status=1; \
	  $(PY) -m jigsaw corners $$cell --closest hold || status=1; \
	done; \
	$(PY) -m jigsaw corners-answer $(KIT_CELLS) || status=1; \
	exit $$status

corners-answer: $(VENV)/installed
	$(PY) -m jigsaw corners-answer $(KIT_CELLS)

# Every corner point's netlist of each kit cell, its coordinates recomputed; no simulation
corner-netlists: $(VENV)/installed
	$(PY) -m jigsaw corner-netlists $(KIT_CELLS)

# One arc of the committed corner rows run again at the vertices, face centres and
# the interior points nearest its worst vertex
RECHECKED := D setup_rising rise
corners-recheck: $(VENV)/installed
	$(PY) -m jigsaw corners-recheck $(SAMPLE) "$(RECHECKED)"

# Pooled correlation of layout neighbours over the residual's stated draws; no simulation
.PHONY: residual-generator residual residual-recheck
residual-generator: $(VENV)/installed
	$(PY) -m jigsaw residual-generator $(SAMPLE)

# Monte Carlo of the random residual at every vertex of the sample cell, its sensitivity
# sigma, the second point and the flip share, into reports/
residual: $(VENV)/installed
	$(PY) -m jigsaw residual $(SAMPLE)

# The stated samples of one vertex run again against the committed residual rows, and the
# comparisons recomputed from them
residual-recheck: $(VENV)/installed
	$(PY) -m jigsaw residual-recheck $(SAMPLE)

# Batch and session engines side by side on a fixed list of entries, into reports/cost.md
.PHONY: cost
cost: $(VENV)/installed
	$(PY) -m jigsaw cost $(SAMPLE) --precision

rewrite: $(VENV)/installed
	$(PY) -m jigsaw rewrite $(SAMPLE)

# Smallest-slews row of one constraint table rebuilt into build/views, and compared
# with the committed criteria file
rebuild: $(VENV)/installed
	$(PY) -m jigsaw rebuild $(SAMPLE) "$(REBUILT)" --row

compare: $(VENV)/installed
	$(PY) -m jigsaw compare $(SAMPLE) "$(REBUILT)" --row

signoff:
	signoff run signoff/jigsaw.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
