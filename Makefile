PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

PYTHON ?= python3
BUILD := build
CELLS := trigger_rx nlqsi_core bias_mirror vbias_gen vbias_buffer
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

# xschem quits without a netlist when its home folder is missing, so it gets one of its own
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)
XSCHEM := HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x

.PHONY: all setup netlists benches layout plot main test signoff delay-slope clean

all: netlists layout benches

netlists: $(NETLISTS)

benches: $(BUILD)/bench/vce_probes.spice

$(BUILD)/bench/vce_probes.spice: $(NETLISTS) spice/citep.spice spice/tank_coupler.spice measure/vce_probes.py
	$(PYTHON) -m measure.vce_probes -o $@ $(NETLISTS) spice/citep.spice spice/tank_coupler.spice

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* in the netlist"; rm -f $@; exit 1; }

# the drawn core: batch Magic runs layout/nlqsi_core.tcl, which writes build/layout/nlqsi_core.gds
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(shell command -v python3)
export PYTHON_EXE

layout: $(BUILD)/layout/nlqsi_core.gds

$(BUILD)/layout/nlqsi_core.gds: layout/nlqsi_core.tcl
	@mkdir -p $(@D)
	NLQSI_OUT=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/magic.log 2>&1 \
	    || { tail -20 $(@D)/magic.log; exit 1; }
	@grep -q '^wrote ' $(@D)/magic.log || { tail -20 $(@D)/magic.log; echo "$@: Magic did not finish"; exit 1; }

# the picture of the drawn core in the documents, written from the GDS and committed
plot: $(BUILD)/layout/nlqsi_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/nlqsi_core.png

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

main: all
	signoff sim signoff/citep.toml function --corner tt
	signoff sim signoff/citep.toml pulse --corner tt

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/citep.toml
	signoff run signoff/nlqsi_core.toml

signoff: all
	signoff run signoff/citep.toml
	signoff run signoff/nlqsi_core.toml

CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# trigger-to-cut delay against vdd at every corner, written to a record that is committed
delay-slope: all
	@printf '%s\n' '# written by make delay-slope: receiver delay and its slope against vdd, schematic' > doc/delay_slope.txt
	@for corner in $(CORNERS); do \
	    signoff sim signoff/citep.toml rx_delay --corner $$corner > $(BUILD)/delay_slope.$$corner.log 2>&1; \
	    grep '^rx_delay' $(BUILD)/delay_slope.$$corner.log >> doc/delay_slope.txt \
	        || { echo "rx_delay failed at $$corner"; exit 1; }; \
	done
	@cat doc/delay_slope.txt

clean:
	rm -rf $(BUILD)
