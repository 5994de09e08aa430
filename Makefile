# bamvale-muldiv
CONFIG := signoff/muldiv.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The pictures need a Python with KLayout's module, which the local environment
# lacks, so this one is found before that environment goes on PATH
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),$(shell command -v python3))

# Python packages go into a local environment, which the benches' scripts
# find first on PATH
VENV := .venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GRID_LOG := build/typical.log
GRID_RUNS := build/signoff/muldiv.sim.grid/spec/grid

MODEL := build/muldiv.osdi

.PHONY: loop-loads typical corners mismatch budget crossings test pytest signoff squarer layout extract model datasheet picture

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The grid takes about a minute at tt, so the points written so far are
# printed every 15 s
typical: $(VENV)/ready layout
	mkdir -p build
	@echo "grid at tt: 3 x 64 DC points at each of 2 loads"
	@signoff sim $(CONFIG) grid --corner tt > $(GRID_LOG) 2>&1 & job=$$!; \
	while kill -0 $$job 2>/dev/null; do \
	  sleep 15; \
	  points=$$(cat $(GRID_RUNS)/*/grid.txt 2>/dev/null | grep -c '^ *[0-9]'); \
	  echo "  $$points of 384 points"; \
	done; \
	wait $$job; status=$$?; cat $(GRID_LOG); exit $$status
	@awk -F'err_pct=' '/^grid tt/ { if ($$2 + 0 > worst) worst = $$2 + 0; found = 1 } \
	  END { if (!found) { print "no grid figure"; exit 1 } printf "worst grid error at tt: %.3f %% FS\n", worst }' $(GRID_LOG)

squarer: $(VENV)/ready layout
	signoff sim $(CONFIG) squarer --corner tt

corners: $(VENV)/ready layout
	signoff sim $(CONFIG) grid zero psrr step idd squarer powerup iwrange overrange nobias
	signoff sim signoff/schematic.toml loop

# the loop at both loads at every corner, for the record behind CI's single load
# (muldiv/loop.py, LOADS)
loop-loads: $(VENV)/ready
	signoff sim signoff/schematic.toml loop_loads -j 5 --out build/loop-loads

# the crossings of signoff/crossings.toml, run once and recorded in doc/notes.md
crossings: $(VENV)/ready layout
	signoff sim signoff/crossings.toml grid zero step --at vload=0.5,1.2 --out build/crossings

mismatch: $(VENV)/ready layout
	signoff sim $(CONFIG) mc --samples 100

# Vth sensitivity of every device at the mc point, beside the 100-sample mc row,
# then the systematic lines from the model's block fits beside the grid at the
# budget's corners. The mc row, the grid's stretch row and its typical row at
# ff_hot are expected to miss here, and a run that leaves no values makes its
# report fail.
BUDGET := build/budget
BUDGET_CORNERS := tt,ff_hot
JOBS ?=

budget: $(VENV)/ready layout $(MODEL)
	signoff sim signoff/schematic.toml budget --corner $(BUDGET_CORNERS) $(JOBS) --out $(BUDGET)/blocks
	-signoff sim $(CONFIG) mc --samples 100 $(JOBS) --out $(BUDGET)/mismatch
	signoff sim $(CONFIG) model --corner $(BUDGET_CORNERS) $(JOBS) --out $(BUDGET)/model
	-signoff sim $(CONFIG) grid --corner $(BUDGET_CORNERS) --at vload=0.5,1.2 $(JOBS) --out $(BUDGET)/grid
	$(PYTHON) -m muldiv.budget report $(BUDGET)/blocks/spec/budget/tt/budget_groups.txt $(BUDGET)/mismatch/spec/values.csv
	$(PYTHON) -m muldiv.systematic report $(BUDGET)/model $(BUDGET)/blocks $(BUDGET)/grid $(BUDGET_CORNERS)

$(MODEL): model/muldiv.va
	mkdir -p build
	openvaf model/muldiv.va -o $@

# fit from the block runs and comparison with the transistors, at every corner
model: $(VENV)/ready layout $(MODEL)
	signoff sim $(CONFIG) model -j 5 --out build/model

# doc/datasheet.md and its plots from the last signoff runs of the blocks and of
# the whole macro, which make signoff makes. signoff sim empties the folder given
# with --out, so the nodes bench gets its own.
RUN := build/signoff/muldiv
MACRO_RUN := build/signoff/muldiv_macro
NODES_OUT := build/datasheet/nodes
datasheet: $(VENV)/ready layout
	@for run in $(RUN) $(MACRO_RUN); do \
	  test -f $$run/report.json -a -f $$run/spec/values.csv || \
	  { echo "no signoff run in $$run: run make signoff first"; exit 1; }; \
	done
	signoff sim $(CONFIG) nodes --corner ss_hot --schematic -j 2 --out $(NODES_OUT)/ss_hot
	signoff sim $(CONFIG) nodes --corner tt --schematic -j 2 --out $(NODES_OUT)/tt
	$(PYTHON) -m muldiv.datasheet --config $(CONFIG) --run $(RUN) --nodes $(NODES_OUT) --doc doc \
	  --lef build/layout/muldiv.lef --macro-config signoff/muldiv_macro.toml --macro-run $(MACRO_RUN)

layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/muldiv.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "^layout written" build/layout/magic.log || { tail -20 build/layout/magic.log; echo "the layout script stopped early"; exit 1; }
	@grep "size:" build/layout/magic.log
	@test -s build/layout/muldiv.gds -a -s build/layout/muldiv.lef

# doc/muldiv_layout.png, the whole macro with its pin names, from a fresh layout
picture: layout
	$(KLAYOUT_PYTHON) layout/render_png.py --pins build/layout/muldiv.gds doc/muldiv_layout.png
	$(KLAYOUT_PYTHON) layout/render_png.py --cell muldiv_core build/layout/muldiv.gds doc/muldiv_core_layout.png

extract: layout
	signoff extract signoff/muldiv_core.toml muldiv_core

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once, each into its own log, because the whole takes
# about 14 minutes on 8 cores. The others yield to muldiv.toml, whose faults start
# only after all its rows. The logs are printed in order at the end.
SIGNOFF_LOGS := build/signoff-logs

signoff: $(VENV)/ready layout
	@mkdir -p $(SIGNOFF_LOGS); rm -f $(SIGNOFF_LOGS)/*; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  priority=$$([ $$config = $(CONFIG) ] && echo 0 || echo 10); \
	  ( nice -n $$priority signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; \
	start=$$(date +%s); \
	while [ $$(ls $(SIGNOFF_LOGS)/*.status 2>/dev/null | wc -l) -lt $(words $(CONFIGS)) ]; do \
	  sleep 30; \
	  echo "  signoff: $$(ls $(SIGNOFF_LOGS)/*.status 2>/dev/null | wc -l) of $(words $(CONFIGS)) configurations done after $$(( $$(date +%s) - start )) s"; \
	done; \
	wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo; echo "== $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  [ "$$(cat $(SIGNOFF_LOGS)/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

test: pytest signoff
