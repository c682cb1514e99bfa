PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
CONFIG := signoff/gritta.toml
RTL := build/rtl

GDS := build/gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl flow layout picture tables unit sequencer-check rtl-bench model records plots signoff check readout pixel-headroom follower-crossings clean

all: rtl

# SEQUENCER AS KIT CELLS
rtl: $(RTL)/sequencer.spice

$(RTL)/sequencer.v: rtl/sequencer.sv tools/sequencer.tcl
	mkdir -p $(RTL)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL)/sequencer.log -c tools/sequencer.tcl

$(RTL)/sequencer.spice: $(RTL)/sequencer.v tools/sequencer_spice.py
	$(PYTHON) tools/sequencer_spice.py $< $@

# STOCK OPENROAD FLOW OF THE SEQUENCER
flow:
	tools/flow.sh build/flow

# DRAWN SAMPLING CORE
layout: $(GDS)/sampling_core.gds

$(GDS)/devices/devices.log: layout/devices.tcl
	mkdir -p $(GDS)/devices
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl > $@ 2>&1
	for device in nfet_1 nfet_0p84 nfet_0p42 nfet_4_l4 nfet_8_l4 nfet_lvt_3 pfet_1 pfet_1p68 pfet_0p84 pfet_0p42 nfet_1_l1 res_high_5; do \
	  test -s $(GDS)/devices/$$device.gds || { echo "layout: $$device.gds was not written" >&2; exit 1; }; done

$(GDS)/sampling_core.gds: layout/sampling_core.py $(GDS)/devices/devices.log
	$(PYTHON) layout/sampling_core.py --out $@

picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS)/sampling_core.gds doc/sampling_core.png

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid.py --out tables

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

sequencer-check: rtl
	$(PYTHON) tests/sequencer_check.py

rtl-bench:
	$(PYTHON) benches/rtl.py --out build/rtl_bench

# Every configuration in signoff/ is run, even after one fails.
signoff: rtl layout
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# The sequencer check runs beside signoff, which is the long part.
check: unit rtl layout
	$(MAKE) -j2 sequencer-check signoff

# MAIN JOB
readout: rtl layout
	$(SIGNOFF) sim $(CONFIG) readout --corner tt

# MODEL AND LOW-LIGHT RECORDS
model: rtl layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# The records take a few minutes and run here, not in CI; doc/records/ keeps their results.
records: rtl layout
	$(PYTHON) tools/records.py

# DESIGN-REVIEW RUNS OUTSIDE CI
pixel-headroom:
	$(SIGNOFF) sim $(CONFIG) pixel --corner ss_cold

follower-crossings:
	$(SIGNOFF) sim $(CONFIG) follower --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) follower --corner ff_hot

clean:
	rm -rf build
