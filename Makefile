# kazrc build: netlists, the compiled calibration logic, tests and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
PYTHON ?= python3
# One one-thread simulation a core, at most four: with eight at once each whole-IP run took
# twice the CPU time on an 8-core machine, and with four on two cores the quantizer runs met
# their time-out.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc 2>/dev/null || echo 1); [ $$cores -gt 4 ] && cores=4; echo $$cores)
# What every simulation of the IP needs: the netlists, the compiled logic, the stimulus, the
# model, and the drawn int1 that the configurations simulate int1 from. main, signoff, warmup
# and crossings all take this one list, so each runs on a fresh clone.
SIM_PREREQS := all layout

CELLS := $(notdir $(wildcard cells/*))
SIM_NETLISTS := $(foreach c,$(CELLS),build/sim/$(c).spice)
LVS_NETLISTS := $(foreach c,$(CELLS),build/lvs/$(c).spice)

.PHONY: all setup netlists logic logic-test flow stimulus model-build model layout test signoff check main tolerance warmup crossings clean

all: netlists logic stimulus model-build

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# xschem exits 1 without a user folder, and many runs in one second fail unless undo stays in memory
build/sim/%.spice: cells/%/*.sch
	@mkdir -p build/sim $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/sim -N $*.spice cells/$*/$*.sch
	@grep -q '^\.subckt $* ' $@

build/lvs/%.spice: cells/%/*.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1; set lvs_netlist 1' -o build/lvs -N $*.spice cells/$*/$*.sch
	@grep -q '^\.subckt $* ' $@

# CALIBRATION LOGIC
logic: build/calsar.vvp

build/calsar.vvp: rtl/calsar.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# REAL-NUMBER MODEL
# Verilated once; every model run executes this binary through cocotb.
MODEL_SOURCES := rtl/calsar.sv model/replica.sv model/modulator.sv model/kazrc_model.sv

model-build: build/model/kazrc_model

build/model/kazrc_model: $(MODEL_SOURCES) kazrc/model.py
	$(PYTHON) -m kazrc.model build
	@test -x $@

# The nominal model converting -3 dBFS for 65536 cycles: SNDR and build/model_spectrum.png.
model: model-build
	OMP_NUM_THREADS=1 $(PYTHON) -m kazrc.model spectrum --cycles 65536 --plot build/model_spectrum.png --workdir build/model_spectrum

# The logic bench and the reset test alone, in build/logic; the flow in build/flow.
logic-test:
	$(PYTHON) benches/logic.py logic
	$(PYTHON) benches/logic.py reset

flow:
	$(PYTHON) benches/flow.py

# BENCH STIMULUS
# Seeded clocks with 5 ps rms jitter; the seed names the record.
stimulus: build/stim/clock_cal.spice build/stim/clock_tran.spice

build/stim/clock_cal.spice: kazrc/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) -m kazrc.stimulus $@ --cycles 260 --jitter-ps 5 --seed 1001

build/stim/clock_tran.spice: kazrc/stimulus.py
	@mkdir -p build/stim
	$(PYTHON) -m kazrc.stimulus $@ --cycles 1200 --jitter-ps 5 --seed 2002

# LAYOUT
# Magic draws the first integrator from its script; the picture is for the docs.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/int1.gds build/extracted/int1_fingers.spice

build/layout/int1.gds: layout/int1.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout/int1.log 2>&1
	@test -s $@

# The whole-IP configuration simulates int1 from signoff's own extraction with each
# transistor's fingers merged, as its schematic gives them; signoff extract refuses a layout
# that does not match the schematic.
build/extracted/int1.spice: build/layout/int1.gds spice/int1.spice $(LVS_NETLISTS) signoff/int1.toml
	signoff extract signoff/int1.toml int1

build/extracted/int1_fingers.spice: build/extracted/int1.spice kazrc/fingers.py
	$(PYTHON) -m kazrc.fingers $< $@

doc/int1_layout.png: build/layout/int1.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@
# SIMULATOR SETTINGS OF THE WHOLE-IP BENCHES
# The tran deck's own settings against reltol 1e-4: v2 at each sampling instant over 64 cycles
# after calibration at tt, up to the first differing output code. Three runs at once, one thread each.
tolerance: all
	$(PYTHON) -m kazrc.tolerance

# OUTSIDE CI
# Warm-up: calibrate at -40 C and convert at 125 C with that code, and the reverse, at tt.
# Crossings: each block's shortest bench at the corners where the ranges cross.
warmup: $(SIM_PREREQS)
	$(PYTHON) benches/warmup.py

crossings: $(SIM_PREREQS)
	$(PYTHON) benches/crossings.py

# SET-UP, TESTS AND SIGN-OFF
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(HOME)/.xschem

test: setup all layout
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

signoff: $(SIM_PREREQS)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$config"; signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; echo "== signoff/pending"; cat signoff/pending; exit $$status

check: test signoff

# The whole IP converting -3 dBFS at 1.9 MHz at tt on transistors: SNDR and spectrum.
main: setup $(SIM_PREREQS)
	@echo "make main: the whole IP on transistors at tt, calibration then 1024 cycles of a -3 dBFS, 1.9 MHz sine"
	@echo "make main: 9 to 16 minutes of one core (the tran runs took 8 to 9 in the CI of 6ccca69), started $$(date +%H:%M)"
	@echo "make main: the run's folder is build/main/spec/tran/tt, and signoff prints the figures when it ends"
	KAZRC_PLOT=$(CURDIR)/build/spectrum.png signoff sim signoff/kazrc.toml tran --corner tt --out build/main
	@echo "make main: SNDR is sndr_db above; spectrum in build/spectrum.png"

clean:
	rm -rf build
