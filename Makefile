# Kouvel build: schematic netlists, the logic's d_cosim library, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := bias clkgen bootsw dac_unit ota1 ota2 quantizer_core quantizer_control
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := $(wildcard rtl/*.sv)
PYTHON ?= python3

# xschem wants a ~/.xschem folder, so it gets a private HOME under build/
XSCHEM_HOME := $(abspath build/xschem-home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile cells/xschemrc \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all cells logic layout test check-integ1 model sine curves sndr-curve ota1-bode offset-histogram review \
	crossings extracted speed-toggle overload clean
all: cells logic layout

cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) cells/xschemrc
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/cells -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# Drawn quantizer core, from its schematic's netlist and the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/$(PDK)/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/quantizer_core.gds

build/gds/quantizer_core.gds: layout/quantizer.py build/cells/quantizer_core.spice
	@mkdir -p build/gds
	klayout -zz -r layout/quantizer.py

logic: build/kouvel_logic_cosim.so

build/kouvel_logic_cosim.so: rtl/kouvel_logic_cosim.v $(RTL)
	@mkdir -p build/vlnggen
	cd build/vlnggen && ngspice -b -- vlnggen --top-module kouvel_logic_cosim \
		$(abspath rtl/kouvel_logic_cosim.v) $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -30 vlnggen.log; exit 1; }
	cp build/vlnggen/kouvel_logic_cosim.so $@.tmp && mv $@.tmp $@

-include tests/logic/logic.mk

# pytest for the tests, matplotlib for the sine plot, checked before any long run
build/python-packages:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib
	$(PYTHON) -c 'import pytest, matplotlib'
	@touch $@

test: all build/python-packages
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	$(MAKE) --no-print-directory test-logic

# The first integrator's gain on its transistors at typical, about a CPU minute (kouvel.integ1_check);
# the planted fault integ1_ci_small is aimed at it
check-integ1: cells
	$(PYTHON) -m kouvel.integ1_check

# The main job: the real-number model at typical on a -3 dBFS sine, with a plot of its spectrum
model: build/python-packages
	$(PYTHON) -m kouvel.model model/tt.params --plot doc/model_spectrum.png

# The whole-circuit sine run at typical on transistors, then a plot of its codes
sine: all build/python-packages
	signoff sim signoff/kouvel.toml sine --corner tt
	$(PYTHON) -m kouvel.plot_sine build/signoff/kouvel.sim.sine/spec/sine/tt_slow_0/sine.dat doc/sine_tt.png

# Datasheet curves. The offset histogram reads the folder of a finished signoff run, CI's by
# default, and names that checkout's commit. When a run of the row gave no value, signoff leaves
# none in values.csv, and the seeds are read from the runs' logs once OFFSET_NETLIST names their
# netlist.
OFFSET_RUN ?= build/ci/kouvel
OFFSET_NETLIST ?=
OFFSET_RUN_NAME ?=
curves: sndr-curve ota1-bode offset-histogram

sndr-curve: build/python-packages
	$(PYTHON) -m kouvel.curves sndr model/tt.params doc/sndr_amplitude.png

ota1-bode: cells build/python-packages
	signoff sim signoff/kouvel.toml ota1_ac --corner tt --out build/sim_ota1_ac
	$(PYTHON) -m kouvel.curves bode build/sim_ota1_ac/spec/ota1_ac/tt_slow_0/ota1_bode.dat doc/ota1_bode.png

offset-histogram: build/python-packages
	$(PYTHON) -m kouvel.curves offset $(OFFSET_RUN) doc/offset_histogram.png \
		$(if $(OFFSET_NETLIST),--netlist "$(OFFSET_NETLIST)") $(if $(OFFSET_RUN_NAME),--run-name "$(OFFSET_RUN_NAME)")

# Design-review benches: own figures, not locked rows
review: all
	signoff sim signoff/kouvel.toml sw_res --corner ss_cold
	signoff sim signoff/kouvel.toml q_latch --corner ss_cold
	signoff sim signoff/kouvel.toml q_memory --corner tt,ss_cold --at slow=0,1
	signoff sim signoff/kouvel.toml q_codes --corner tt,ss_cold
	signoff sim signoff/quantizer.toml q_codes --corner tt,ss_cold
	signoff sim signoff/kouvel.toml sampler --corner tt,ss_hot --at slow=0,1
	signoff sim signoff/kouvel.toml noise --corner tt,ss_hot
	signoff sim signoff/kouvel.toml ota1_offset --corner ss_cold --at slow=0 --samples 30
	signoff sim signoff/kouvel.toml offset_decision --corner tt,ss_hot,ss_cold,ff_cold --samples 4 --at slow=0
	signoff sim signoff/kouvel.toml power_blocks --corner tt --at slow=0,1

# Each block's shortest bench at the crossings of benches/crossings.toml, outside CI.
# Every bench runs even when an earlier one misses a row; the target fails at the end.
CROSSINGS := slow_cold,fast_hot_low,ss_bcs,ff_wcs
CROSS_BENCHES := "ota1_ac" "ota2_ac" "preamp_ac" "startup" "sw_res" "q_latch --at slow=0,1" \
	"offset --at slow=0 --samples 2"
crossings: all
	@failed=0; \
	for run in $(CROSS_BENCHES); do \
		set -- $$run; \
		signoff sim benches/crossings.toml $$run --corner $(CROSSINGS) -j 2 \
			--out build/crossings/$$1 || failed=1; \
	done; \
	exit $$failed

# dc_accuracy and comparator_offset name the extracted quantizer. CI runs them on the core's
# schematic, so this runs both rows whole on the drawn core's extracted netlist (its cost and
# results are in doc/verification.md).
extracted: all
	signoff sim benches/extracted.toml dc offset --out build/extracted

# Whole-circuit speed toggle and overload recovery at typical
speed-toggle: all
	signoff sim signoff/kouvel.toml speed_toggle --corner tt --at slow=0 -j 1 --out build/sim_speed_toggle

overload: all
	signoff sim signoff/kouvel.toml overload --corner tt --at slow=0 -j 1 --out build/sim_overload

clean:
	rm -rf build
