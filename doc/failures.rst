Design failures
===============

Each entry is a failure met while the blocks were brought up, with its cause
and the fix that now stands in the circuits.

False OTA operating point from the p-well diodes
------------------------------------------------

The first OTA bench at tt (schematic) put both outputs near 1.0 V with VSL
at 0 V, a body forward bias of 0.75 V and a gain of -51 dB. The operating point broke
Kirchhoff's current law by microamps at the OTA inputs, and it changed when
the solver changed from Sparse to KLU.

*Cause.* The kit's ``pw2dn`` diode card carries a series resistance of a few
picoohms at the junction areas used here. With its anode on a signal node
(the DTMOS p-well is tied to the gate), the matrix is singular to working
precision. The ``ps2dn`` card has the same resistance but was harmless,
because its anode is the substrate.

*Fix.* The p-well to deep n-well junctions are now capacitors taken from the
``pw2dn`` card at 0.55 V of reverse bias (their leakage is femtoamps). With
that change alone the OTA settled at VCM with 36 dB of gain at tt (OTA
bench, schematic).

Retiming flip-flop that never toggled
-------------------------------------

The retimed decision stayed high while the SR latch toggled every clock.

*Cause.* Both transmission gates of the master and the slave were netlisted
with gate and source swapped, so the master node sat near mid-rail.

*Fix.* Pin order corrected. The comparator bench now prints the strobe's
margin over the slowest 1 mV decision and the spread of the DAC edge between
1 mV and 100 mV inputs, and both are rows of the project's configuration.

Strobe delay that tracked the slow corner too far
-------------------------------------------------

With the retiming flip-flop working, the RC strobe came 26 ns after the clock
at tt and 52 ns at ss, so the loop delay at ss reached 63 ns (comparator
bench, schematic).

*Cause.* The ramp detector was a long standard-threshold inverter. At ss,
0 C and 1.045 V its PMOS barely turned on, so the edge came only when the
ramp had nearly reached ground.

*Fix.* The detector's PMOS is an lvt device (W/L = 0.42/1, long for leakage
at ff), so it trips near mid-rail. With 250 kOhm and 53 fF the strobe comes
16 ns after the clock at tt, 29 ns at ss and 10 ns at ff, against
decisions of 5.3, 12.9 and 2.5 ns (comparator bench at each corner,
schematic).

Power-down current of the bias replicas at ff
---------------------------------------------

The power-down current of the OTA bench was 618 nA at ff and 70 C
(schematic), three times the specification's limit for the whole macro.

*Cause.* The replica inverters keep their gates and bodies at VCM in
power-down, while the pull-offs drove their drains to AVDD (VBP) and ground
(VBN). The P replica conducted from VBP into its own source and then into
VCM through its forward-biased n-well, and the N replica did the same towards
VBN. The load on VBP also kept the OTA headers partly on.

*Fix.* A switch in each replica's drain (an NMOS for the P side, a PMOS for
the N side) opens in power-down. The OTA bench then read 5 nA at ff, and the
powerdown bench reads 8.5 nA for the whole macro at ff and 70 C (``signoff
run`` of 24 December 2026, schematic).

OTA gain at ff
--------------

With L = 1 um the OTA gain was 33.3 dB at ff and 70 C, under the 34 dB row
(OTA bench, schematic).

*Cause.* Output resistance falls at 70 C and high supply, as the plan's
hazards list expected.

*Fix.* Inverters lengthened to L = 1.5 um with W = 120 um (the replicas
follow), which gives 35.5 dB at ff. UGBW stays above 17 MHz at every corner
(``signoff run`` of 24 December 2026, OTA bench, schematic).

Common-mode error at ss and ff
------------------------------

At ss, 0 C and 1.045 V the first integrator's output common mode ends 30 mV
above VCM, and at ff 13 mV below (wakeup bench, ``signoff run`` of
24 December 2026, schematic). With mismatch the error reaches 82 mV at ff
(mismatch sample 2 of ``signoff sim signoff/stedra.toml wakeup --corner ff``,
schematic). This is still open, and the wake-up rows stand in the pending
list.

*Cause.* At ss the lvt CMFB sense replica has almost no overdrive at a
0.55 V gate and 0 C. It drops 0.2 V at a third of its current, the footer
replica's gate climbs to 1.0 V and the PMOS mirror that feeds it runs out of
headroom. The header and footer of the OTA then ask for different currents,
and the CM loop can only settle away from VCM. Elsewhere the replicas run
their inverter devices at 0.8 to 0.9 V of VDS while the OTA's run at 0.36 to
0.44 V, so the two replicas disagree by a few percent, which the CM loop sees
as an offset. A sense device four times wider fixes ss (3 mV) but cuts the
CM loop gain at tt and ff, where the error then grows past 30 mV, and an lvt
footer leaves ss unchanged (OTA bench, variants run at each corner,
schematic; the variants are not committed).
