PYTHON ?= python3
SIGNOFF ?= signoff
YOSYS ?= yosys
CONFIG := signoff/gritta.toml
REVIEW := benches/review.toml
RTL := build/rtl

GDS := build/gds
LEF := build/lef
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all rtl flow layout lef picture tables unit sequencer-check rtl-bench model records plots signoff check readout pixel-headroom follower-crossings skew-corners powerup clean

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

# DRAWN BLOCKS
# Each drawn block gets its LEF from its own GDS, with the class and use of each port.
BLOCKS := sampling_core buffer
PORTS.sampling_core := col:input:analog h1:output:analog h2:output:analog s1:input:signal s2:input:signal \
  share:input:signal vdd:inout:power vss:inout:ground
PORTS.buffer := inp:input:analog inn:input:analog out:output:analog ib:input:analog trim0:input:signal \
  trim1:input:signal trim2:input:signal trim3:input:signal trim4:input:signal vdd:inout:power vss:inout:ground

layout: $(BLOCKS:%=$(GDS)/%.gds) lef

lef: $(BLOCKS:%=$(LEF)/%.lef)

$(LEF)/%.lef: $(GDS)/%.gds layout/lef.tcl
	mkdir -p $(LEF)
	rm -f $@
	CELL=$* GDS_FILE=$< LEF_FILE=$@ PORTS="$(PORTS.$*)" \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lef.tcl > $(LEF)/$*.log 2>&1
	test -s $@ || { echo "lef: $@ was not written, see $(LEF)/$*.log" >&2; exit 1; }

# DEVICES, SAMPLING CORE AND BUFFER

$(GDS)/devices/devices.log: layout/devices.tcl
	mkdir -p $(GDS)/devices
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/devices.tcl > $@ 2>&1
	for device in nfet_1 nfet_0p84 nfet_0p42 nfet_4_l4 nfet_8_l4 nfet_lvt_3 pfet_1 pfet_1p68 pfet_0p84 pfet_0p42 nfet_1_l1 res_high_5; do \
	  test -s $(GDS)/devices/$$device.gds || { echo "layout: $$device.gds was not written" >&2; exit 1; }; done
	for device in buffer_pair buffer_cascode buffer_cascode_diode buffer_replica buffer_source \
	  buffer_output buffer_dac buffer_inverter_p buffer_nbias buffer_mirror buffer_bleed buffer_load \
	  buffer_replica_diode buffer_sink buffer_sink_diode buffer_lsb buffer_inverter_n buffer_steer \
	  buffer_res_5 buffer_res_spacing buffer_res_107 buffer_res_214 buffer_res_535; do \
	  test -s $(GDS)/devices/$$device.gds || { echo "layout: $$device.gds was not written" >&2; exit 1; }; done

$(GDS)/sampling_core.gds: layout/sampling_core.py $(GDS)/devices/devices.log
	$(PYTHON) layout/sampling_core.py --out $@

$(GDS)/buffer.gds: layout/buffer.py $(GDS)/devices/devices.log
	$(PYTHON) layout/buffer.py --out $@

picture: layout
	$(PYTHON_EXE) layout/picture.py $(GDS)/sampling_core.gds doc/sampling_core.png
	$(PYTHON_EXE) layout/picture.py $(GDS)/buffer.gds doc/buffer.png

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

# Every configuration in signoff/ is run, even after one fails. They run side by side on
# the cores given below (one by default), and each readout level takes one core of its
# configuration's share, so every readout corner starts at once and the 8 cores are not
# asked for several times over (doc/notes/ci-timing.md).
CONFIGS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CORES.gritta := 5
CORES.crossings := 3
SIGNOFF_READOUT_JOBS := 1

signoff: rtl layout
	status=0; $(MAKE) --no-print-directory -k -O -j $(words $(CONFIGS)) $(CONFIGS:%=signoff-%) || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

signoff-%:
	READOUT_JOBS=$(SIGNOFF_READOUT_JOBS) $(SIGNOFF) run signoff/$*.toml -j $(or $(CORES.$*),1)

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

# The follower at the kit's skewed corners, which are not signed off, with its crossings.
# Both corners run even when the first fails, and the target then fails.
skew-corners: rtl layout
	status=0; \
	$(SIGNOFF) sim $(REVIEW) follower --corner sf || status=1; \
	$(SIGNOFF) sim $(REVIEW) follower --corner fs || status=1; \
	exit $$status

# The follower with its bias and reference from an unpowered start
powerup: rtl layout
	$(SIGNOFF) sim $(REVIEW) powerup --corner tt
	$(SIGNOFF) sim $(REVIEW) powerup --corner ss_cold
	$(SIGNOFF) sim $(REVIEW) powerup --corner ff_hot

clean:
	rm -rf build
