PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
CONFIG := signoff/gritta.toml
RTL := build/rtl

.PHONY: all rtl tables unit sequencer-check signoff check readout pixel-headroom follower-crossings clean

all: rtl

# SEQUENCER AS KIT CELLS
rtl: $(RTL)/sequencer.spice

$(RTL)/sequencer.v: rtl/sequencer.sv tools/sequencer.tcl
	mkdir -p $(RTL)
	TMPDIR=/tmp $(YOSYS) -q -l $(RTL)/sequencer.log -c tools/sequencer.tcl

$(RTL)/sequencer.spice: $(RTL)/sequencer.v tools/sequencer_spice.py
	$(PYTHON) tools/sequencer_spice.py $< $@

# SIZING TABLES
tables:
	$(PYTHON) tools/gmid.py --out tables

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

sequencer-check: rtl
	$(PYTHON) tests/sequencer_check.py

# Every configuration in signoff/ is run, even after one fails.
signoff: rtl
	status=0; for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# The sequencer check runs beside signoff, which is the long part.
check: unit rtl
	$(MAKE) -j2 sequencer-check signoff

# MAIN JOB
readout: rtl
	$(SIGNOFF) sim $(CONFIG) readout --corner tt

# DESIGN-REVIEW RUNS OUTSIDE CI
pixel-headroom:
	$(SIGNOFF) sim $(CONFIG) pixel --corner ss_cold

follower-crossings:
	$(SIGNOFF) sim $(CONFIG) follower --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) follower --corner ff_hot

clean:
	rm -rf build
