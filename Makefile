# ==============================================================================
# Makefile                 build, lane run, tests and sign-off
# ==============================================================================

PYTHON  ?= build/venv/bin/python
CORNER  ?= typical
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export TMPDIR       ?= /tmp

.PHONY: all venv corners netlists layout layout-gds layout-plot flow flow-plot lane eye-plot plots lane-accuracy lane-op lane-supply-split behavioural channel tables blocks crossed test pytest signoff pending clean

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

# The logic through the stock OpenROAD flow, as signoff's flow bench runs it,
# in build/flow; the routed layout's plot names the run given in RUN.
flow: venv
	$(PYTHON) flow/run.py --dir build/flow

flow-plot: venv
	@test -n "$(RUN)" || { echo "make flow-plot needs RUN='the run that routed build/flow'"; exit 2; }
	$(PYTHON) tools/plot_layout.py build/flow/results/sky130hd/winbidi_logic/base/6_final.gds \
	  doc/plots/logic_layout.png --layers diffusion met1 met2 met3 met4 met5 \
	  --source "routed by the stock flow" --run "$(RUN)"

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

# The datasheet plots, redrawn from RUN_DIR, the sign-off folder of the run
# that RUN names (build/signoff/winbidi of its checkout). The logic bench of
# that run read its own checkout's typical parameters, three levels up.
plots: LOGIC = $(RUN_DIR)/spec/logic/typical
plots: LOGIC_PARAMETERS = $(RUN_DIR)/../../../tests/cases/model_typical.json
plots: venv
	@test -n "$(RUN_DIR)" && test -n "$(RUN)" || \
	  { echo "make plots needs RUN_DIR=path/to/build/signoff/winbidi and RUN='the run it comes from'"; exit 2; }
	$(PYTHON) tools/plot_channel.py doc/plots/channel.png
	$(PYTHON) tools/plot_eye.py "$(RUN_DIR)/spec/lane/typical/eye.npz" doc/plots/eye_typical.png --run "$(RUN)"
	$(PYTHON) tools/plot_eye.py "$(RUN_DIR)/spec/lane/slow/eye.npz" doc/plots/eye_slow.png --run "$(RUN)"
	$(PYTHON) tools/plot_bathtubs.py \
	  $(foreach corner,typical slow slow_cold fast,"$(RUN_DIR)/spec/model/$(corner)/parameters.json") \
	  --png doc/plots/bathtub_corners.png --run "$(RUN)"
	$(PYTHON) tools/plot_margin_scan.py "$(LOGIC)/results" --parameters "$(LOGIC_PARAMETERS)" \
	  --png doc/plots/margin_scan.png --run "$(RUN)"
	$(PYTHON) tools/plot_training.py "$(LOGIC)/results/geometry_00.json" doc/plots/training_trace.png \
	  --parameters "$(LOGIC_PARAMETERS)" --run "$(RUN)"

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
