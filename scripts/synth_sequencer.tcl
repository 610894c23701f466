# abc hangs when TERM is unset and TMPDIR is a long path, so its scratch goes to /tmp.
set ::env(TMPDIR) /tmp

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/sequencer

# READ
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys proc

# INT_RUN and CMP_EN share their next-state logic. Keep every flop so that opt_merge
# cannot fold them into one flop driving two ports.
yosys setattr -set keep 1 t:\$adff

# GENERIC SYNTHESIS
yosys synth -top sequencer -flatten
yosys setattr -unset keep t:*

# MAP TO SKY130_FD_SC_HD
# The lpflow cells carry extra power pins or need an always-on rail, and the probe
# cells are for test structures, so neither is used in plain logic.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
yosys dfflibmap -liberty $liberty {*}$dont_use

# dfflibmap adds one PD inverter per flop. Merge them before abc, which leaves them apart.
yosys opt_merge
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# CHECK AND WRITE
yosys check -assert
yosys stat -liberty $liberty
yosys write_json build/sequencer/sequencer.json
