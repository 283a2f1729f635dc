# echocoil
CONFIG = signoff/echocoil.toml
CORNER ?= typical

# Python environment
# Every target runs inside build/venv, made from requirements.txt when it is missing, because the system
# Python refuses pip installs (PEP 668). signoff starts the benches with python3 from PATH, so the venv goes
# first on it.
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLCONFIGDIR ?= $(abspath build/matplotlib)

# Magic with the kit's set-up
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Every configuration that sign-off runs
CONFIGS = signoff/echocoil.toml signoff/rx_frontend.toml

.PHONY: all venv layout extracted layout-plot plots misalignment channel check-channel lane bench second-copy bathtub crossed crossed-corners trim-reach aggressor-replay ground-offset drift-limit drift-run deck-start flow unit test signoff pending clean rtl-check

all: test

# Make the venv once, and again when requirements.txt changes
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Draw the receive front end. Magic leaves the EXTBlock layer of the rppd resistors out of its GDS, so it is
# added afterwards.
layout: build/layout/rx_frontend.gds

build/layout/rx_frontend.gds: layout/rx_frontend.tcl layout/extblock.py $(VENV)/installed
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(abspath layout/rx_frontend.tcl) < /dev/null
	$(PYTHON) layout/extblock.py $@

# Extract the drawn front end and merge its parallel fingers, the netlist that the benches simulate
extracted: build/layout/rx_frontend.spice

build/layout/rx_frontend.spice: build/layout/rx_frontend.gds layout/reduce_netlist.py $(wildcard blocks/*.sp)
	signoff extract -D merged= signoff/rx_frontend.toml rx_frontend
	$(PYTHON) layout/reduce_netlist.py build/extracted/rx_frontend.spice $@

# Draw the front end's layout as a small PNG for the documents
layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/rx_frontend.gds doc/rx_frontend_layout.png

# Draw the documents' plots from a finished sign-off run (make plots RUN=folder). LOGIC names another folder for
# the logic bench's margin_scan.csv and training_trace.csv.
RUN ?=
PLOT_RUN = $(or $(RUN),build/signoff/echocoil)
LOGIC ?=
plots: venv layout-plot
	$(PYTHON) benches/plots.py --run $(PLOT_RUN) $(if $(LOGIC),--logic $(LOGIC))

# Window against lateral misalignment of the coil pair at each corner, from a run's model figures
misalignment: venv
	$(PYTHON) benches/plots.py misalignment --run $(PLOT_RUN)

# Regenerate the channel netlist from the coil geometry
channel: venv
	$(PYTHON) channel/coils.py

# Compare the channel's transient pulse with the inverse FFT of its AC response
check-channel: venv
	$(PYTHON) channel/check_pulse.py --corner $(CORNER)

# Run the transistor lane at one corner and print its figures
lane: venv
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Run one block bench at one corner (make bench BENCH=frontend_pattern)
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Errors of the transistor lane at each strobe code across the model's eye, at one corner, and their plot
# (make bathtub CORNER=slow). The lane bench does the model work and the training first and its run gives the
# trained codes, netlists and pulse run to every deck; RUN names a finished run whose lane bench is taken
# instead. The lane bench exits non-zero while one of its rows is missed, so its status is ignored here, and
# the sweep fails by itself on a run that left no lane files.
BATHTUB = build/bathtub/$(CORNER)
BATHTUB_LANE = $(or $(RUN),$(BATHTUB)/lane)/spec/lane/$(CORNER)
bathtub: venv
ifeq ($(RUN),)
	-signoff sim $(CONFIG) lane --corner $(CORNER) --out $(BATHTUB)/lane
endif
	$(PYTHON) benches/bathtub.py $(BATHTUB_LANE) --out $(BATHTUB)/sweep
	$(PYTHON) benches/plots.py bathtub_transistor --bathtub $(BATHTUB)/sweep

# Window of a slow transmitting die with a fast receiving die and of the reverse pair, from the model bench's
# figures at each corner. Without RUN both corners' model benches are run first. The bench writes its figures
# before it trains the logic, so a failed row at either corner still leaves them.
CROSSED_FIGURES = $(if $(RUN),$(RUN)/spec/model/$(1)/figures.json,build/crossed/$(1)/spec/model/$(1)/figures.json)
crossed: venv
ifeq ($(RUN),)
	-signoff sim $(CONFIG) model --corner slow --out build/crossed/slow
	-signoff sim $(CONFIG) model --corner fast --out build/crossed/fast
endif
	$(PYTHON) -m model $(call CROSSED_FIGURES,slow) --receiver $(call CROSSED_FIGURES,fast)
	$(PYTHON) -m model $(call CROSSED_FIGURES,fast) --receiver $(call CROSSED_FIGURES,slow)

# The model bench with tau_j and the supply shift also on the eye's copy one UI from the trained strobe code, at
# one corner (make second-copy CORNER=slow); outside CI
second-copy: venv
	signoff sim $(CONFIG) model_second_copy --corner $(CORNER) --out build/second_copy/$(CORNER)

# Strobe drift from fast to slow and the drift monitor's limit in ring counts, from the model bench at each corner
# (or from a finished run's, make drift-limit RUN=folder). signoff sim ends in an error while a row such as the
# window is missed, so its status is ignored here, and the last step fails by itself on a run that left no drift
# figures.
DRIFT_FIGURES = $(if $(RUN),$(RUN)/spec/model/$(1)/figures.json,build/drift/$(1)/spec/model/$(1)/figures.json)
drift-limit: venv
ifeq ($(RUN),)
	-signoff sim $(CONFIG) model --corner fast --out build/drift/fast
	-signoff sim $(CONFIG) model --corner slow --out build/drift/slow
endif
	$(PYTHON) -m model $(call DRIFT_FIGURES,fast) --drift $(call DRIFT_FIGURES,slow)

# Model bench at typical process, cold with a high supply and hot with a low one, the drift between them, and
# the logic carrying data from one table to the other; outside CI
drift-run: venv
	$(PYTHON) benches/drift_run.py

# Run each block's shortest bench at the corners that cross the locked ones (slow and cold, fast and hot at low
# supply, passives against transistors), outside sign-off
crossed-corners: venv
	$(PYTHON) benches/crossed_corners.py

# Flip points of the front end's comparators at trim 0, +15 and -15 over a fixed-seed mismatch run at one corner,
# then the reach on each side against 5 sigma of the untrimmed offset plus its mean (make trim-reach CORNER=slow).
# Two ngspice runs go side by side. A sample that fails still leaves the others for the summary, which then fails.
SAMPLES ?= 12
TRIM_REACH = $(or $(OUT),build/runs/trim_reach_$(CORNER))
trim-reach: venv
	signoff sim $(CONFIG) trim_reach --corner $(CORNER) --samples $(SAMPLES) -j 2 --out $(TRIM_REACH); \
	status=$$?; $(PYTHON) benches/trim_reach.py --summary $(TRIM_REACH) --corner $(CORNER) && exit $$status

# Crosstalk of a transistor aggressor against the lane's replay of its terminal voltages, at each corner of a
# lane run (make aggressor-replay LANE_RUN=build/signoff/echocoil/spec/lane)
LANE_RUN ?= build/signoff/echocoil/spec/lane
aggressor-replay: venv
	for corner in typical slow fast; do $(PYTHON) benches/aggressor_replay.py $(LANE_RUN)/$$corner || exit 1; done

# Lane at typical with the receiving die's board ground moved 200 mV against the transmitting die's, as a DC offset
# and as 100 ps steps every 50 ns, each against the same run without it; outside CI
ground-offset: venv
	signoff sim $(CONFIG) lane_ground_offset --corner typical --out build/ground_offset

# The model bench's pulse deck at each width code and its clock supply deck at each strobe code, at slow and fast
# and at 450 and 590 um, each in its own folder; fails if any deck stopped short of its end (outside CI)
deck-start: venv
	$(PYTHON) benches/deck_start.py --out build/deck_start

# Synthesise the lane logic and fail on any error, latch or netlist problem
rtl-check:
	yosys -q -p 'read_slang rtl/*.sv --top lane_logic; synth -top lane_logic; select -assert-none t:$$_DLATCH* t:$$dlatch* t:$$_SR_* t:$$sr; check -assert'

# Take the lane logic through the stock OpenROAD flow and print its slack and violations
flow: venv
	signoff sim $(CONFIG) flow --out build/flow_run

unit: venv
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# Unit tests, the layout, then the whole sign-off run of every configuration
test: unit rtl-check pending layout extracted
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
