# ==============================================================================
# Makefile                 build, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= build/venv/bin/python
CORNER  ?= typical
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export TMPDIR       ?= /tmp

.PHONY: all venv corners netlists layout layout-gds layout-plot lane eye-plot lane-accuracy lane-op lane-supply-split behavioural channel tables blocks crossed test pytest signoff pending clean

all: venv corners netlists layout

# ------------------------------------------------------------------------------
# Environment and generated files
# ------------------------------------------------------------------------------

venv: build/venv/.done

build/venv/.done: requirements.txt
	tools/make_venv.sh build/venv requirements.txt
	touch $@

corners: venv
	$(PYTHON) tools/corners.py --out build/corners

netlists: venv
	$(PYTHON) tools/make_channel.py

# The front end's layout, Magic's extraction of it, and that extraction with
# its parallel fingers merged, which the benches simulate.
layout: layout-gds
	$(SIGNOFF) extract signoff/rx_frontend.toml -D extracted= rx_frontend
	$(PYTHON) tools/merge_parallel.py build/extracted/rx_frontend.spice build/extracted/rx_frontend_merged.spice

layout-gds: venv
	$(PYTHON) layout/rx_frontend.py build/layout/rx_frontend.gds

layout-plot: layout
	$(PYTHON) tools/plot_layout.py build/layout/rx_frontend.gds doc/plots/rx_frontend_layout.png

tables: venv corners
	$(PYTHON) tools/gmid.py --out tables

# ------------------------------------------------------------------------------
# Lane and benches
# ------------------------------------------------------------------------------

# The main job: signoff sim of the lane bench, its stages on stderr as they
# start, the eye plot under build/, and the rows met and missed. The job exits
# 0 when every row is met, 1 when a row is missed and 2 when the run failed;
# make shows that status as "Error 1" or "Error 2".
lane: all
	$(PYTHON) benches/lane.py --main-job $(CORNER) --signoff "$(SIGNOFF)"

# The committed eye plot, redrawn from the eye.npz of the run named in RUN
eye-plot: venv
	@test -n "$(EYE)" && test -n "$(RUN)" || \
	  { echo "make eye-plot needs EYE=path/to/eye.npz and RUN='the run it comes from'"; exit 2; }
	$(PYTHON) tools/plot_eye.py "$(EYE)" doc/plots/eye_typical.png --run "$(RUN)"

# Outside CI: the bench's solver options against reltol 1e-4 over 10 ns of
# the both-way window, at most 2 mV apart at the sampling instants.
lane-accuracy: all
	$(PYTHON) benches/lane.py --corner $(CORNER) --accuracy --dir build/accuracy/$(CORNER)

# Outside CI: the lane deck's operating point at the bench's options against
# a plain op, supply current of each end within 5%.
lane-op: all
	$(PYTHON) benches/lane.py --corner $(CORNER) --operating-point --dir build/operating_point/$(CORNER)

# Outside CI: the lane at the typical corner with end A at 1.71 V and end B at
# 1.89 V, on the codes that the logic found on the typical model.
lane-supply-split: all
	$(PYTHON) benches/lane.py --corner typical --supply-split --dir build/supply_split

behavioural: all
	$(PYTHON) benches/lane.py --corner $(CORNER) --behavioural

channel: all
	$(SIGNOFF) sim signoff/winbidi.toml channel --corner $(CORNER)
	$(PYTHON) tools/plot_channel.py

blocks: corners
	tools/run_blocks.sh $(CORNER)

# Outside CI: block testbenches and the frontend bench at the crossed corners
crossed: venv
	$(PYTHON) tools/crossed_corners.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest: all
	$(PYTHON) -m pytest -q

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q -E 'SIGNOFF (PASS|OPEN)' || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build/signoff build/lane build/behavioural build/corners build/work
