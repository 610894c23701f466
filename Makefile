PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ     := build/sequencer

# Every simulation of the macro's configuration needs the sequencer's cell netlist and the drawn
# OTA core's GDS, which signoff extracts.
MACRO   := sequencer layout

.PHONY: all sequencer layout layout-png test modulator-tt loop-sqnr loop-sweep transfer spectrum spectrum-fast \
	spectrum-accuracy spectrum-crossings standin-check crossings incm-sweep model-record model-crossings signoff \
	pending flow clean

all: sequencer layout

# SEQUENCER NETLIST
sequencer: $(SEQ)/sequencer.spice

$(SEQ)/sequencer.json: rtl/sequencer.sv scripts/synth_sequencer.tcl
	@mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/yosys.log -c scripts/synth_sequencer.tcl

$(SEQ)/sequencer.spice: $(SEQ)/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $@

# SEQUENCER LAYOUT
# The stock OpenROAD flow through routing, then timing at each corner on its own.
flow:
	sh scripts/flow.sh build/flow

# OTA CORE LAYOUT
# Magic draws the core from the kit's device generators. The GDS is built, never committed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := build/layout

layout: $(LAYOUT)/ota.gds

$(LAYOUT)/ota.gds: $(wildcard layout/*.tcl)
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota.tcl > magic.log 2>&1
	@test -s $@ || { tail -20 $(LAYOUT)/magic.log; echo "layout: no GDS written" >&2; exit 1; }

# Picture of the drawn core for the docs, committed.
layout-png: $(LAYOUT)/ota.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/ota_layout.png

# TESTS
test: sequencer
	$(PYTHON) -m pytest -q tests

# TRANSISTOR MODULATOR AT TT
modulator-tt: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml modulator --corner tt

# TRANSISTOR SPECTRUM
# Outside CI: 4096 clocks take hours on one ngspice thread. CLOCKS=1024 BIN=3 is the short record.
CORNER ?= tt
CLOCKS ?= 4096
BIN    ?= 7
SETTLE ?= 128
RTOL   ?= 1e-5
TMAX   ?= 0.5n
SUFFIX ?=

spectrum: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml spectrum --corner $(CORNER) --samples 0 \
		--at clocks=$(CLOCKS) --at bin=$(BIN) --at settle=$(SETTLE) --at rtol=$(RTOL) --at tmax=$(TMAX) \
		--out build/spectrum/$(CORNER)-$(CLOCKS)$(SUFFIX)

# Diagnostic: the same record with ideal sources and one XSPICE flip-flop in place of the
# sequencer's standard cells, about five times faster.
spectrum-fast: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml spectrum_fast --corner $(CORNER) --samples 0 \
		--at clocks=$(CLOCKS) --at bin=$(BIN) --at settle=$(SETTLE) --at rtol=$(RTOL) --at tmax=$(TMAX) \
		--out build/spectrum-fast/$(CORNER)-$(CLOCKS)$(SUFFIX)

# The stand-in record at the two RC-against-transistor crossings, from the ss and ff records.
spectrum-crossings: $(MACRO)
	@status=0; for case in ss_low_rc ff_high_rc; do \
		$(PYTHON) scripts/crossing.py spectrum_fast $$case --at clocks=$(CLOCKS) --at bin=$(BIN) \
			--at settle=$(SETTLE) --at rtol=$(RTOL) --at tmax=$(TMAX) || status=1; \
	done; exit $$status

# A short record with the sequencer's cells and one with the stand-in at tt, compared.
STANDIN_AT := --at clocks=300 --at bin=1 --at settle=20 --at rtol=1e-5 --at tmax=0.5n --at detail=1

standin-check: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml record_cells --corner tt --samples 0 $(STANDIN_AT) \
		--out build/standin-check/record_cells & \
	$(SIGNOFF) sim signoff/stedra.toml record_standin --corner tt --samples 0 $(STANDIN_AT) \
		--out build/standin-check/record_standin; wait
	$(PYTHON) scripts/standin_check.py build/standin-check/record_cells build/standin-check/record_standin

# The short record at the bench's tolerances and at tighter ones, which must agree within 1 dB.
spectrum-accuracy: $(MACRO)
	$(MAKE) spectrum CLOCKS=1024 BIN=3
	$(MAKE) spectrum CLOCKS=1024 BIN=3 RTOL=5e-6 TMAX=0.25n SUFFIX=-tight

# CROSSINGS
# Each block's shortest bench with the supply at its low end at ff, and with the passives
# against the transistors. Outside CI.
CROSSING_BENCHES ?= ota stability comparator wakeup modulator

crossings: $(MACRO)
	@status=0; for bench in $(CROSSING_BENCHES); do \
		$(SIGNOFF) sim signoff/stedra.toml $$bench --corner ff --samples 0 --at vdd=1.045 \
			--out build/crossing/$$bench-ff_low_supply || status=1; \
		for case in ss_low_rc ff_high_rc; do \
			$(PYTHON) scripts/crossing.py $$bench $$case || status=1; \
		done; \
	done; exit $$status

# INPUT COMMON MODE
# The wake-up with the input common mode 50 to 100 mV either side of VCM, beyond the 25 mV
# that the wakeup_input_cm row holds. Outside CI.
INCM ?= 0.45,0.475,0.5,0.6,0.625,0.65

incm-sweep: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml wakeup_incm --samples 0 --at incm=$(INCM) --out build/incm-sweep

# LOOP MODEL ON THE TRANSISTOR SPECTRUM'S RECORD
# The model without noise over the record that make spectrum takes at CORNER, for the comparison.
model-record: $(MACRO)
	$(SIGNOFF) sim signoff/stedra.toml model --corner $(CORNER) --samples 0 \
		--at clocks=$(CLOCKS) --at bin=$(BIN) --at settle=$(SETTLE) --out build/model-record/$(CORNER)-$(CLOCKS)

# LOOP MODEL AT THE CROSSINGS
# The model bench with noise at ff with the supply at its low end, and with the passives against
# the transistors. Outside CI.
model-crossings: $(MACRO)
	@status=0; \
	$(SIGNOFF) sim signoff/stedra.toml model --corner ff --samples 0 --at vdd=1.045 \
		--out build/model-crossing/model-ff_low_supply || status=1; \
	for case in ss_low_rc ff_high_rc; do \
		$(PYTHON) scripts/crossing.py model $$case --out build/model-crossing || status=1; \
	done; exit $$status

# INTEGRATOR TRANSFERS
# Each integrator's gain and integrator 2's delay in place against the ideal integrators, at the
# corners and the crossings, which the loop model's cases carry. Outside CI.
transfer: $(MACRO)
	@status=0; for corner in tt ss ff; do \
		$(SIGNOFF) sim signoff/stedra.toml transfer --corner $$corner --samples 0 \
			--out build/transfer/$$corner || status=1; \
	done; \
	$(SIGNOFF) sim signoff/stedra.toml transfer --corner ff --samples 0 --at vdd=1.045 \
		--out build/transfer/ff_low_supply || status=1; \
	for case in ss_low_rc ff_high_rc; do $(PYTHON) scripts/crossing.py transfer $$case || status=1; done; \
	exit $$status

# IDEAL LOOP
loop-sqnr:
	$(PYTHON) -m stedra.model cases

loop-sweep:
	$(PYTHON) -m stedra.model sweep

# SIGN-OFF
signoff: $(MACRO)
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
