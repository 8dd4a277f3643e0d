# eismixer build and checks

CELLS := lo_balun mixer_core if_buffer bias trim_dac
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/spice/%.spice)
PYTHON ?= python3
MODE ?= hg
SEED ?= 7
SEEDS ?= 101-120
JOBS ?= 4
STAB_CORNER ?= tt
ATTEMPT ?= baseline
KICK_CORE ?= extracted
POWERS ?=

.PHONY: all deps netlist layout typ stab kick-fine trim trim-spread iip3 model lodrive noise-sweep datasheet crossings crossings-grid ctrl flow rfmatch rfport rfport-bare rfbudget check test signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem writes the top of a leaf as a commented subcircuit; uncomment it and drop .end
$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/spice $(BUILD)/xschem/home/.xschem
	cd $(BUILD)/xschem && HOME=$(abspath $(BUILD)/xschem/home) xschem -n -s -q -x \
	  --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.raw.spice $(abspath $<)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  $(BUILD)/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# the core's GDS, drawn by a KLayout script from the core's netlist
layout: $(BUILD)/layout/mixer_core.gds

$(BUILD)/layout/mixer_core.gds: layout/mixer_core.py $(BUILD)/spice/mixer_core.spice
	@mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t \
	  -rd netlist=$(BUILD)/spice/mixer_core.spice -rd gds=$@ -r layout/mixer_core.py

typ: netlist
	$(PYTHON) benches/typ.py

stab: netlist
	$(PYTHON) benches/stab.py --mode $(MODE) --sweep --corner $(STAB_CORNER)

# kicked transient at slow_hot with steps under 10 fs for 1 ns after the kick (KICK_CORE=schematic
# for the schematic core)
kick-fine: netlist layout
	$(PYTHON) benches/kick_fine.py $(if $(filter schematic,$(KICK_CORE)),--schematic)

trim: netlist
	$(PYTHON) benches/trim.py --seed $(SEED) --cross

trim-spread: netlist
	$(PYTHON) benches/trim.py --seeds $(SEEDS)

# two tones at the four corners on the extracted core (IIP3_CORE=schematic for the schematic)
iip3: netlist layout
	signoff extract signoff/mixer_core.toml
	$(PYTHON) benches/iip3.py $(if $(POWERS),--powers $(POWERS)) $(if $(filter schematic,$(IIP3_CORE)),--schematic) --jobs $(JOBS)

model: netlist
	$(PYTHON) benches/model.py --table --jobs $(JOBS)

lodrive: netlist
	$(PYTHON) benches/lodrive.py

$(BUILD)/lodrive/gain.csv: $(NETLISTS) benches/lodrive.py
	$(PYTHON) benches/lodrive.py

# reads the last sign-off run, and makes one where there is none; the schematic conv
# runs are kept in build/datasheet
$(BUILD)/signoff/eismixer/report.json:
	$(MAKE) signoff

datasheet: netlist $(BUILD)/lodrive/gain.csv $(BUILD)/iip3/table_extracted.md $(BUILD)/signoff/eismixer/report.json
	$(PYTHON) doc/datasheet.py --jobs $(JOBS)

$(BUILD)/iip3/table_extracted.md:
	$(MAKE) iip3

crossings: netlist
	$(PYTHON) benches/crossings.py

# conv on the schematics at 3.0, 3.3 and 3.6 V and -40, 27 and 85 C with tt, ss and ff devices
crossings-grid: netlist
	$(PYTHON) benches/crossings.py --grid --jobs $(JOBS)

# the noise bench over R_E and the quad's Nx at tt, writes doc/noise_sweep.rst
noise-sweep: netlist
	$(PYTHON) benches/noise_sweep.py

# control register: Icarus bench and reset test, then the OpenROAD flow
ctrl:
	$(PYTHON) benches/ctrl.py

flow:
	$(PYTHON) benches/flow.py

# one RF input match of doc/rf_match, applied to a copy under build/rf_match
rfmatch:
	$(PYTHON) benches/rf_match.py $(ATTEMPT)

# RF port return loss at 11.7, 12 and 12.75 GHz over LO drive and the matching inductor's
# tolerance, extracted core, at every corner in both ranges (about 40 CPU min, 2 jobs)
rfport: netlist layout
	$(PYTHON) benches/rf_port.py --jobs 2

# the core on the pins without the match, over LO drive: the impedance the match is centred on
rfport-bare: netlist layout
	$(PYTHON) benches/rf_port.py --bare --shifts=0 --jobs 2

rfbudget:
	$(PYTHON) benches/rf_budget.py

deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest matplotlib

test:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q

signoff: netlist layout
	signoff run signoff/mixer_core.toml
	signoff run signoff/eismixer.toml

check: deps netlist test signoff

clean:
	rm -rf $(BUILD)
