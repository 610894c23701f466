PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ     := build/sequencer

.PHONY: all sequencer test modulator-tt loop-sqnr loop-sweep signoff pending clean

all: sequencer

# SEQUENCER NETLIST
sequencer: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.v: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/yosys.log -c scripts/synth_sequencer.tcl

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.v scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $@

# TESTS
test: sequencer
	$(PYTHON) -m pytest -q tests

# TRANSISTOR MODULATOR AT TT
modulator-tt: sequencer
	$(SIGNOFF) sim signoff/stedra.toml modulator --corner tt

# IDEAL LOOP
loop-sqnr:
	$(PYTHON) -m stedra.model cases

loop-sweep:
	$(PYTHON) -m stedra.model sweep

# SIGN-OFF
signoff: sequencer
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
