# ----------------------------------------------------------------------------
# Makefile   build, simulation and test targets of odedrive
# ----------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
JOBS   ?= 2

CELLS    := ota comparator carrier cm_servo bias driver bridge decap sampler
BUILD    := build
CONFIG   := signoff/odedrive.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
COSIM    := $(BUILD)/rtl/duty_counter_cosim.so

# the configuration's corner that carries each process
SIM_CORNER_tt := tt
SIM_CORNER_ss := ss_hot
SIM_CORNER_ff := ff_hot
SIM_CORNER    := $(or $(SIM_CORNER_$(CORNER)),$(error CORNER must be tt, ss or ff))

OTA_BENCHES := ota_ac ota_loop ota_startup ota_cm ota_offset

.PHONY: all netlists cosim selftest selftest-bench flow sim ota model thd-long behaviour characteristics curves layout layout-draw layout-png test clean
.SECONDEXPANSION:

all: netlists cosim layout-draw

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ----------------------------------------------------------------------------
# Duty counter for d_cosim
# ----------------------------------------------------------------------------

cosim: $(COSIM)

# vlnggen names its output after the first source and exits 0 on errors,
# so it runs in a folder of its own and the move is what fails
$(COSIM): rtl/duty_counter_cosim.sv rtl/duty_counter.sv
	rm -rf $(@D)/cosim $@ && mkdir -p $(@D)/cosim
	cd $(@D)/cosim && ngspice vlnggen -- --top-module duty_counter_cosim $(abspath $^) > vlnggen.log 2>&1
	mv $(@D)/cosim/.so $@

# the counter's self-checking bench and reset test in Icarus
selftest-bench:
	python3 -m odedrive.selftest --out $(BUILD)/selftest

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

# transfer and both duty_code inputs side by side; duty_code is a settle run
# without the counter, then a counting run with it
sim: all
	@echo "sim: corner $(SIM_CORNER), $(TEMP) C, $(VDD) V, three runs side by side, figures when all end"
	@echo "sim: transfer, the gain from -0.25 V and +0.25 V in"
	@echo "sim: duty_code at 0 V in, 250-period settle run, then counting run"
	@echo "sim: duty_code at 0.1 V in, 250-period settle run, then counting run"
	signoff sim $(CONFIG) transfer duty_code --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD) \
	  -j 3 --out $(BUILD)/sim

ota: netlists
	signoff sim $(CONFIG) $(OTA_BENCHES) --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD)

# supply steps, overload and clock loss, one-off runs for the datasheet
behaviour: all
	signoff sim benches/behaviour.toml supply_step overload clock_loss --corner $(SIM_CORNER) \
	  --at temp=$(TEMP) --at vdd=$(VDD) -j 3 --out $(BUILD)/behaviour

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

# start-up, an efficiency sweep and the model's spectrum at tt; the duty-code
# errors come from the last signoff run of the driver
EFFICIENCY_VIN := 0.05,0.1,0.15,0.2,0.275,0.35
REPORT_VALUES  := $(BUILD)/signoff/odedrive/spec/values.csv

# the datasheet's table from the last signoff run of the driver; RUN names it
RUN ?= the last signoff run of signoff/odedrive.toml

characteristics:
	python3 -m odedrive.characteristics $(REPORT_VALUES) "$(RUN)" doc/characteristics.rst \
	  signoff/odedrive.limits.toml signoff/odedrive.toml

curves: all
	signoff sim $(CONFIG) startup --corner tt --out $(BUILD)/curves/startup
	signoff sim $(CONFIG) efficiency --corner tt --at vin=$(EFFICIENCY_VIN) -j 3 --out $(BUILD)/curves/efficiency
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/curves/model
	python3 -m odedrive.curves startup $(BUILD)/curves/startup/spec/startup/tt doc/startup.png
	python3 -m odedrive.curves efficiency doc/efficiency.png $(BUILD)/curves/efficiency/spec/efficiency/tt_vin_*
	python3 -m odedrive.curves spectrum $(BUILD)/curves/model/spec/model/tt doc/spectrum.png
	python3 -m odedrive.curves duty-codes $(REPORT_VALUES) doc/duty_codes.png

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# block runs, fit and model at one condition
model: netlists layout-draw
	signoff sim $(CONFIG) model --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD) --out $(BUILD)/model
	@awk -F, '$$1 == "thd_n" { print "model: THD+N " $$3 " % at 1 kHz, 10 mW" }' $(BUILD)/model/spec/values.csv

# a record only: one fit at tt, swept over level and frequency
thd-long: netlists layout-draw
	signoff sim $(CONFIG) model --corner tt --out $(BUILD)/thd_long
	python3 -m odedrive.model.thd_long $(BUILD)/thd_long/spec/model/tt -j $(JOBS)

# ----------------------------------------------------------------------------
# OTA layout
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-draw: $(BUILD)/layout/ota.gds

$(BUILD)/layout/ota.gds: layout/ota.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl > $(@D)/magic.log 2>&1 \
	  || { tail -20 $(@D)/magic.log; exit 1; }

layout: netlists layout-draw
	signoff run signoff/ota.toml --only drc,lvs,pex
	signoff extract signoff/ota.toml ota

layout-png: layout-draw
	klayout -zz -r layout/ota_png.py -rd gds=$(BUILD)/layout/ota.gds -rd png=doc/ota_layout.png

# ----------------------------------------------------------------------------
# Duty counter through OpenROAD
# ----------------------------------------------------------------------------

flow:
	sh flow/run.sh $(BUILD)/flow

# the counter's bench, reset test and routed flow
selftest: selftest-bench flow

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: all
	python3 -m pytest -q tests

clean:
	rm -rf $(BUILD)
