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
schematic).

*Cause.* The CM loop had no integral action and about 20 dB of DC gain, and
the footer and header currents were set open loop by replicas that ran at a
different operating point from the OTA. At ss the lvt sense replica had
almost no overdrive at 0 C, so the loop settled wherever the header and
footer currents balanced. Removing the CM error alone raised the PMOS
forward bias at ss to 0.451 V, because the header was then almost fully on.

*Fix.* A weak-inversion error amplifier compares the sense gate with VCM and
integrates onto two of the sixteen footer fingers, and the triode sense
device was widened to stay in triode at every corner. A 6.9 kOhm resistor
under the header sets the current at ss, which holds the forward bias at
0.42 V. VBN now comes from a copy of the header stack. The final common mode
is within 0.4 mV of VCM at tt, ss and ff (wakeup bench, schematic).

Offset of the common-mode integrator
------------------------------------

With the integrator in place, the OTA bench's output common mode still lay
between -11.1 and +7.9 mV of VCM over its ten mismatch samples at tt
(``signoff sim signoff/stedra.toml ota --corner tt``, schematic), and the
wake-up samples ended up to 13.5 mV away.

*Cause.* The error amplifier's NMOS mirror was 0.42/2 um. Its threshold
mismatch reaches the output as an input offset of the amplifier, and the
amplifier's offset is the CM error. Resizing one group of devices at a time
showed the mirror as the largest part.

*First fix.* The mirror became 1.3/6 um, the same W/L, so its VGS still
matched the trim gate. The OTA bench's spread fell to -4.6 to +2.9 mV. The
larger mirror added a pole, which cost CM phase margin at ff (56.6 degrees on
integrator 2), so the integrating capacitor was given a series resistor
(400 kOhm with 0.4 pF, a zero near 1 MHz), which kept 62 degrees there
(stability bench, schematic).

That was not enough for the wake-up samples. With the IBIAS tail in place,
sample 5 of the wakeup bench at tt took 2.02 us, because integrator 2's
common mode ended 5.18 mV above VCM and the comparator's kickback peaked at
8.47 mV (``signoff sim signoff/stedra.toml wakeup --corner tt``, schematic).

*Remaining cause.* The mirror was no longer the largest part. We ran a scratch
deck of 32 OTAs on one bias over 16 mismatch samples at tt (512 amplifiers,
schematic, not kept in the project). It gave 3.70 mV rms of CM error, and
making one group four times larger at a time put 58 % of the variance in the
lvt PMOS loads, 27 % in the pair and 14 % in the NMOS mirror. The lvt PMOS
has the largest threshold mismatch of the devices used (10.9 mV um, against
5.5 for the lvt NMOS and 3.4 for the standard NMOS).

The loads could not simply grow. Their gate capacitance sets the mirror
poles, and the integral path carries most of integrator 2's CM loop gain at
its crossing. A 16/4 um pair cut that margin at ff from 64.1 to 52.7
degrees, because it raised the amplifier's transconductance, and 2/8 um loads
on top of it cut it to 41.4 degrees (stability bench, schematic).

*Fix.* The input side now runs at four times the output current. The tail is
2.7 uA, the pair 16/4 um, and each diode load is two 4/4 um units in
parallel. The output that feeds the trim gate is two of the same units in
series, so it carries a quarter of the diode's current, and the NMOS mirror
divides in the same way with 2.1/5 um units. Every mismatched device has four
times its former area at its former current density, while the
transconductance into the trim gate and the diode poles stay about where
they were. Three details set the sizes:

- Units of one size divide by exactly four. Series units twice as long as
  their diode's, at the same W/L, gave 7.2 mV (PMOS) and 7.6 mV (NMOS) of
  systematic offset in the scratch deck.
- The series NMOS output is a long channel at a quarter of the current, and
  it lags. With 2.6/6 um units and 300 kOhm, integrator 2 kept 63.7 degrees
  at ff, and 2.1/5 um units gave 65.8.
- The integrating capacitor stays at 0.4 pF, because VBN presets it. A
  0.58 pF capacitor gave 72 degrees at ff, but at ss VBN was still rising at
  CM_EN, and wake-up took 2.12 us (2.80 us with the input common mode at
  VCM - 25 mV). The series resistor is 350 kOhm, a zero near 1.1 MHz.

The scratch deck now reads 1.92 mV rms with a mean of -0.62 mV. The other
figures are below (schematic). The wake-up rows are from the wakeup and
wakeup_incm benches (``signoff sim signoff/stedra.toml wakeup --corner tt``
runs the five samples), the margins from the stability bench, the currents
from the OTA bench and the power from the modulator bench. The changed
netlist draws other mismatch values for every device, so the samples before
and after are different circuits.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Wake-up, five samples at tt (us)
     - 1.567 to 2.023
     - 1.567 to 1.674
   * - Final CM over the samples, integrator 1 (mV)
     - -1.62 to +4.30
     - -1.19 to +2.52
   * - Final CM over the samples, integrator 2 (mV)
     - +0.71 to +5.18
     - -3.16 to +1.38
   * - Wake-up at tt, ss and ff, nominal (us)
     - 1.567, 1.568, 1.567
     - 1.567, 1.568, 1.567
   * - Wake-up, input CM at VCM -/+ 25 mV, worst of tt, ss and ff (us)
     - 1.568 (ss)
     - 1.568 (ss)
   * - Integrator 2 CM phase margin, tt / ss / ff (deg)
     - 86.5 / 124.6 / 64.1
     - 88.2 / 118.7 / 65.7
   * - Integrator 1 CM phase margin, tt / ss / ff (deg)
     - 120.4 / 114.5 / 105.1
     - 124.0 / 106.6 / 94.4
   * - OTA bench CM error, ten samples at tt (mV)
     - -4.74 to +3.18
     - -4.18 to +2.91
   * - OTA bench AVDD current, two OTAs and the bias at tt (uA)
     - 42.2
     - 48.9
   * - Active power at tt (uW)
     - 52.2
     - 59.2

Ten samples are too few to show the halving, which the 512 amplifiers do.
With ff devices and high R and C, integrator 2 keeps 64.0 degrees, up from
57.2 (``python3 scripts/crossing.py stability ff_high_rc``, schematic).

Sample 3 now sets the row. Its integrator 2 sits 19 mV below VCM when CM_EN
rises, from the footer and replica mismatch that the integrator has not yet
trimmed. The sense gate is held at VCM until then, so at release the sense
capacitors carry that error. CMS settles within 4 mV of VCM at once, and the
outputs follow only as the capacitors discharge, over about a microsecond (a
copy of the wakeup run at tt with the sense and trim nodes saved, sample 3,
schematic). This tail, not the offset, is the next limit on the wake-up
samples.

DAC halves with unequal rise-to-fall differences
------------------------------------------------

At ss the first DAC1's P output crossed mid-scale 36.3 ns (rise) and 39.6 ns
(fall) after CLK, and its N output 33.8 and 40.4 ns. Each transition left a
differential charge that depended on its direction, an even-order error that
held the transistor spectrum at 54.4 dB at ss with HD2 near -54 dBc
(comparator bench and transistor spectrum, schematic). The ideal loop given
those four edge times and the ss RC product gives 50.2 dB, against 70.2 dB
with their mean delay on every edge (``python3 -m stedra.model asymmetry``
with the final coefficients, model).

*Cause.* d_n was taken from d's slave through one more inverter, so it
lagged d in one direction only, and d carried the level shifter while d_n
did not.

*Fix.* Two identical retiming flip-flops make d and d_n, both cleared while
CMP_EN is low, and a copy of the level shifter's input inverter loads d_n.
The DAC logic was widened, which also shortens the loop delay to 15.0, 28.7
and 9.4 ns at tt, ss and ff. The ``dac_edge_asymmetry`` row reads 0.002,
0.011 and 0.0003 ns (comparator bench, schematic). Over 20 mismatch samples
at ss it is 0.27 ns rms and 0.38 ns at worst, which is not a row.

Distributed delay of Rd2
------------------------

With Rd2 as one 2.1 MOhm strip instanced as a 12-piece chain, the transistor
spectrum at tt fell from 59.4 to 57.8 dB (the first circuit's review, 4096
clocks, schematic), and the strip's current reached only 32 to 48 % of its
step by the next sample (the same review).

*Cause.* A 2.1 MOhm strip of res_high_po is an RC line of about 670 ns. The
kit's model lumps its substrate capacitance at the ends, so a single
instance showed no delay at all.

*Fix.* Rd2 is a differential T network of four 150 kOhm arms and a
25 kOhm middle, and the resonator's 1 MOhm arms are chains of eight pieces.
The ``dac2_next_share`` row reads 100 % of the step 60 ns after the edge at
every corner (dac2_settle bench, schematic).

Slow common-mode settling at ss
-------------------------------

At ss the output common mode settled 2.8 us after the PD falling edge
(wakeup bench, schematic), and 5.2 us with the input common mode at
VCM - 25 mV (wakeup_incm bench, schematic), against 2 us. At tt and ff the
same runs gave 1.6 to 1.8 us.

*Cause.* The trim gate was preset to VBN while CM_EN was low, but the
integrating capacitor behind the 400 kOhm resistor was not. VBN settles only
about 0.1 us before CM_EN rises, which is less than the 160 ns RC, so at ss
the capacitor was still near 0.48 V against 0.70 V and the trim gate fell to
it on release (a copy of the wakeup run at ss with the trim gates saved,
schematic). The common mode then sat 7 to 13 mV high while the integral loop
recharged the capacitor. At ss the header resistor, not the footer, sets the
inverters' current, so the two trim fingers move the output common mode only
weakly, and this loop crosses at 0.4 MHz at ss against 2.5 to 3.3 MHz at ff
(stability bench).

*Fix.* A second switch presets the capacitor to VBN together with the trim
gate. The error amplifier's tail is now mirrored from IBIAS instead of VBN.
VBN follows the footer current, so the tail was smallest at ss, where the loop
is slowest, and largest at ff, where its margin is smallest. The tail current
moved from 0.47, 0.70 and 0.84 uA at ss, tt and ff to 0.51, 0.63 and 0.74 uA
(OTA bench operating point, schematic). The results are from the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - CM phase margin, integrator 1 / 2 (deg)
     - 120.4 / 86.5
     - 114.5 / 124.6
     - 105.1 / 64.1
   * - CM crossing, integrator 1 / 2 (MHz)
     - 4.04 / 4.61
     - 0.40 / 1.62
     - 2.01 / 3.23
   * - Wake-up (us)
     - 1.57
     - 2.23
     - 1.57
   * - Wake-up, input CM at VCM - 25 mV (us)
     - 1.57
     - 1.57
     - 1.57
   * - Wake-up, input CM at VCM + 25 mV (us)
     - 1.57
     - 5.63
     - 1.57

The phase margins are from the stability bench and the wake-up times from the
wakeup and wakeup_incm benches. With the devices at ff and the passives at
their high corner, integrator 2 keeps 57.2 degrees of CM phase margin, up from
53.3 (``python3 scripts/crossing.py stability ff_high_rc``, schematic). Over
the five mismatch samples of the wakeup bench at tt, four settle within
1.63 us and sample 5 takes 2.02 us, because integrator 2's common mode ends
5.2 mV off VCM and the comparator's kickback adds about 4 mV
(``signoff sim signoff/stedra.toml wakeup --corner tt``, schematic).

Two problems remain at ss.

- The release of INT_RUN pulls integrator 2's common mode about 29 mV low for
  0.2 us. The integral path winds up during that dip, so the common mode then
  sits 5 to 8 mV high until about 3 us, and the kickback spikes on top of it
  reach 10 to 12 mV. A smaller tail (1.0 um wide) made this overshoot larger
  and slower, and a larger one (2.0 um) cut integrator 2's CM phase margin at
  ff to 57.5 degrees (stability and wakeup_incm benches, schematic).
- A slow decision can be captured differently by the two retiming
  flip-flops. In the VCM + 25 mV run the SR latch resolved at 5.62 us, as the
  strobe rose, and d stayed low while d_n fell, so both halves of each DAC sat
  at VREFN for one clock period. Integrator 1's common mode moved 20 mV and
  integrator 2's up to 41 mV, which sets the 5.63 us figure (a copy of that
  run with the comparator nodes saved, schematic). The same event set 4.50 us
  in the ss wakeup run with the capacitor preset alone. The CM loop cannot
  absorb a common-mode step of this size, so the cure is in the retiming.

Retiming setup with slow transistors and fast passives
------------------------------------------------------

With ss devices and low R and C the modulator read 0.400 FS for a +0.5 FS
input, in a limit cycle of about 12 clocks (``make crossings``, modulator
bench, schematic). At the same crossing the comparator bench retimed its
1 mV clocks 216.4 ns after CLK, a whole clock late, against 16.4 ns for
100 mV (``python3 scripts/crossing.py comparator ss_low_rc``, schematic).

*Cause.* The strobe was the gated clock delayed by 180 kOhm of res_high_po
into 53 fF of MIM, so it followed the passives, while the decision and the
master's setup follow the transistors. At that crossing the strobe came
15.1 ns after CLK and the 1 mV decision 13.4 ns. The master also needed far
more setup than the 2 ns that the ``strobe_margin`` row asks for. At ss a
standard PMOS has a
threshold near 0.84 V against 1.045 V of supply, so the master's pass gate
barely passed a high q, and q itself rose slowly through the SR latch's
standard PMOS pair. In a copy of the bench with the master node saved and
the strobe moved late, the master settled 5.4 ns after the 1 mV decision at
ss (schematic). A late
capture also raises the printed margin, so only ``dac_edge_spread`` saw the
miss.

*Fix.*

- The strobe delay is made of transistors and gate capacitance only. Two
  minimum inverters, each loaded by about 50 fF of gate, are followed by a
  0.42/2 um NMOS that discharges 17 fF of gate into the old ramp detector.
  The inverters slow down from ff to ss more than the decision does and the
  long-channel ramp less, and their shares were set so that the strobe
  follows the decision and the master at every corner.
- The SR latch PMOS gated by set and reset and the master's pass-gate PMOS
  are lvt devices, and the cross-coupled PMOS of the SR latch is twice as
  wide. The devices that are off in power-down stay standard, and the
  powerdown bench reads 5.8 nA at ff (4.8 nA before). In the same copy of
  the bench the master now settles 2.3 ns after the 1 mV decision at ss.
- The comparator bench shifts its input pattern to the comparator's own trip
  point, found by bisection, so that the 1 mV clocks toggle in a mismatch
  sample as well. The 1 mV edges are measured within their own clock, so a
  capture that slips a clock now fails the run.

The comparator bench gives (schematic):

.. list-table::
   :header-rows: 1

   * - Case
     - 1 mV decision (ns)
     - Retimed, 1 mV / 100 mV (ns)
     - Strobe margin (ns)
     - DAC1 mean delay (ns)
   * - tt
     - 5.55
     - 9.56 / 9.56
     - 4.01
     - 11.96
   * - ss
     - 13.04
     - 20.14 / 20.14
     - 7.10
     - 26.03
   * - ff
     - 2.78
     - 5.90 / 5.90
     - 3.12
     - 7.25
   * - ff at 1.045 V
     - 3.46
     - 7.54 / 7.54
     - 4.08
     - 9.41
   * - ss devices, low R and C
     - 13.06
     - 20.14 / 20.14
     - 7.08
     - 26.02
   * - ff devices, high R and C
     - 2.78
     - 5.90 / 5.90
     - 3.12
     - 7.25

The corners are from ``signoff sim signoff/stedra.toml comparator --corner
CORNER --samples 0`` (ff at 1.045 V with ``--at vdd=1.045``) and the
crossings from ``scripts/crossing.py``. Both crossings now match their base
corner to 0.03 ns. The edge spread is at most 2.4 ps and the DAC edge
asymmetry at most 0.08 ns. The modulator with ss devices and low R and C
reads 0.4945 FS for +0.5 FS (``python3 scripts/crossing.py modulator
ss_low_rc``, schematic).

Over ten mismatch samples at tt the strobe margin is 3.53 ns at worst and
the edge spread 4.3 ps (``signoff sim signoff/stedra.toml comparator
--corner tt``, schematic), where the circuit before this fix gave 6.32 ns
with the same bench. The rows ``strobe_margin_mismatch`` and
``dac_edge_spread_mismatch`` hold these samples, whose trip points lie
between -20.8 and +8.9 mV. At ss all ten samples capture cleanly (edge spread
at most 22.3 ps, where the circuit before this fix missed in two), but the
strobe's own mismatch moves the DAC1 delay between 24.1 and 31.1 ns
(``signoff sim signoff/stedra.toml comparator --corner ss``, schematic).

The DAC1 delays differ from the ones that the ideal loop in the verification
notes was tuned with, from 3.6 ns longer with ss devices and low R and C to
6.0 ns shorter with ff devices and high R and C, so the loop model has to be
run again with them.

Retiming flip-flops that split on a late decision
-------------------------------------------------

With the DAC halves made symmetric by two retiming flip-flops, one on q and
one on q_n, the transistor spectrum at ss fell to 33.0 dB with HD2 at
-34.7 dBc (1024 clocks, ``make spectrum CORNER=ss CLOCKS=1024 BIN=3``,
schematic), and a wake-up run at ss with the input common mode at
VCM + 25 mV took 5.6 us.

*Cause.* q_n moves one gate after q. When a small input makes the decision
land just before the strobe, one flip-flop can take the new value and the
other the old one, so d and d_n are equal and both halves of each DAC sit on
one reference for a clock. The spectrum record held six such clocks in 978,
each seen as a common-mode step of +20 mV and then -12 mV on integrator 1.

*Fix.* One master latch on q feeds both slaves. The d slave reads the
master's inverter output and the d_n slave reads a copy of that inverter
driven from it, with a matching gate load, so both slaves are driven alike
and take one decision. The ``dac_edge_asymmetry`` row reads 0.011, 0.081
and 0.0005 ns at tt, ss and ff, and the strobe margin 7.0, 9.2 and 5.4 ns
(comparator bench, schematic). A first attempt with a keeper as strong as
the master's inverter and a wider input gate loaded q so much that the 1 mV
decision at ss missed the strobe.

Stability bench blind to a CM loop of the wrong sign
----------------------------------------------------

With the CMFB sense and reference swapped in a copy of the OTA (the
``cmfb_positive_feedback`` fault of the signoff configuration), the
stability post found no unity crossing in the CM loops and printed no
margin, so the fault failed no row (stability bench at tt, schematic).

*Cause.* The CM loop is closed at DC only through the CM integrator. With
the wrong sign the operating point has three solutions: a balance point with
the trim gate near VBN and one at each rail. ngspice found the low rail, with
integrator 1's trim gate at 0.05 V and its outputs 31 mV above VCM. There the
CM loop gain peaks at 0.005 in integrator 1 and 0.0035 in integrator 2. A
``.nodeset`` of the trim gates at 0.68 V reached the balance point at tt, but
at ss and ff gmin stepping carried the trim gates to the upper rail.

*Fix.* The bench now sweeps each trim gate and holds it, through 1 GH, at the
null of its CM integrator, so the operating point is the balance point
whatever the loop's sign. A loop of the right sign sits there anyway, and its
margins are unchanged to 0.01 degree at tt, ss and ff. The post fails a run
that leaves more than 1 nA on either trim gate. The phase margin now counts a
negative low-frequency gain as -180 degrees of phase, so a loop of the wrong
sign reads a negative margin. The fault's figures are below (faults check of
``signoff run signoff/stedra.toml --only faults``, schematic).

.. list-table::
   :header-rows: 1

   * - With the fault
     - tt
     - ss
     - ff
   * - CM phase margin, integrator 1 / 2 (deg)
     - -90.8 / -115.3
     - -128.1 / -139.9
     - -93.9 / -135.0
   * - CM crossing, integrator 1 / 2 (MHz)
     - 0.93 / 1.93
     - 0.23 / 0.44
     - 1.59 / 2.79

Right-half-plane zero of integrator 1
-------------------------------------

With the DAC halves made symmetric and the single retiming master, the
transistor spectrum at ss still gave 62.6 dB (1024 clocks, ``make spectrum
CORNER=ss CLOCKS=1024 BIN=3``, schematic), against 71.6 dB from the ideal
loop with the same record (model). The noise was raised over the whole band
and beyond it, with no harmonic standing out, which points at the loop's
dynamics rather than at a nonlinearity.

*Cause.* C1 carries a DAC step straight to the OTA output before the OTA
answers. With gm near 0.18 mS at ss and C1 = 6.3 pF this is a zero at
gm/C1, about 4.5 MHz, in the right half-plane. Averaged over the record, x1
moved the wrong way for about 20 ns after each DAC edge and only then turned.
A least-squares fit of x1's change over each clock to the decisions of that
clock and the one before (``spectrum.txt`` of the same run) put the DAC's
effective delay into integrator 1 at 67 ns at ss and 38 ns at tt, against
DAC mid-scale crossings of 28.6 and 15.0 ns. The ideal loop with a 67 ns
delay at the ss RC product gives 63.1 dB (model), which matches the
transistors.

*Fix.* A resistor of about 1/gm at ss (4.9 kOhm, res_high_po) in series
with each C1 cancels the zero. In 300-clock copies of the ss spectrum deck
the fitted delay fell from 67 ns without it to 30 ns with 4.9 kOhm and
15 ns with 6.9 kOhm, and the fit's residual fell by a factor of three. At tt
and ff, where gm is larger, the resistor leaves a small zero in the left
half-plane, which only shortens the delay. Integrator 1's differential
phase margin fell from 84.6 to 73.2 degrees at ss, 82.4 to 69.1 at tt and
82.6 to 71.6 at ff (stability bench, schematic), because C1 and the
resistor now load the OTA input above the zero.

Slow regeneration of the StrongARM latch at ss
----------------------------------------------

With the resistor in series with C1, the transistor spectrum at tt rose to
70.8 dB but the one at ss fell to 52.0 dB with HD2 at -52.5 dBc (1024
clocks, ``make spectrum CORNER=ss CLOCKS=1024 BIN=3``, schematic, with the
RC strobe of that time). The clock-by-clock fit of x1 left one clock whose
error was 300 times the median, as if DAC1 had sat on the wrong reference
for a third of a period, and x2 was 1.1 mV at its start. The ss record
before the resistor held one such clock too, at the edge of the window,
where the Hann window hid most of it.

*Cause.* The latch pair of the StrongARM used standard devices, which at ss
barely conduct near the metastable point. In a deck of the comparator alone
at ss with DC inputs the decision took 5.1 ns for 100 mV, 10.8 ns for 1 mV
and 25.3 ns for 100 uV, a regeneration time constant of about 6 ns, and
10 uV had not decided within the half period (schematic). About one clock
in a thousand then still has its decision moving when the strobe comes. The
master resolves late, and DAC1 switches at an arbitrary time.

*Fix.* The latch pair is lvt, with the PMOS at the lvt minimum L of
0.35 um. The same deck gives 5.1, 9.2, 10.8 and 13.5 ns for 100 mV, 1 mV,
100 uV and 10 uV, a time constant near 1 ns, and the strobe margin at ss
rose from 7.1 to 8.8 ns (comparator bench, schematic).

Integrator 2 lags the ideal integrator
--------------------------------------

With the lvt latch, the transistor spectrum gave 70.1 dB at tt but 58.6 dB
at ss (1024 clocks, ``make spectrum CORNER=ss CLOCKS=1024 BIN=3``,
schematic), with no metastable clock and x1's fitted delay equal to the
DAC's. A least-squares fit of x2's change over each clock to the two
decisions that act in it (``spectrum.txt`` of that run) put 28 % of the
decision's effect on x2 into the following clock at ss, where the ideal loop
with the same 26 ns DAC delay puts 11 %. The fitted clock-to-clock loop, run
closed over 4096 clocks, gave 63.6 dB at ss and 68.0 dB at tt, and with only
that one coefficient taken from the ideal loop 70.2 dB at ss. A 1024-clock
record holds only five noise bins, so the same fitted loop gives 59 to 65 dB
at ss from one 1024-clock record to the next.

*Cause.* The OTA's DTMOS inputs put about 3.8 pF on integrator 2's summing
node, against the 0.3 to 0.5 pF that the plan assumed and a C2 of only
0.67 pF. At the frequencies where OTA2's loop crosses unity the feedback is
mostly Rz, so the feedback factor is small and the loop crosses at only
6.2 MHz at ss (stability bench). The transfer bench, which drives each DAC
with the loops closed and divides the result by the ideal active-RC
transfer, showed integrator 2's output lagging the ideal one by 22.3 ns at
ss, 15.5 ns at tt and 14.7 ns at ff, with 0.73 of its gain, on the direct
path and the integral path alike (schematic). Integrator 1, with its 6.3 pF,
had 0.91 of its gain and no lag. The lag adds to the DAC's delay, so the
loop at ss worked with about 48 ns where its coefficients were chosen for
26 ns. Comparator kickback on X2, the other candidate, is small: its
decision-dependent part is 0.15 to 0.48 mV a clock edge, and an ideal buffer
in front of the comparator in a diagnostic copy moved the fitted loop by
1.6 dB.

*Fix.* C2 is doubled to 1.34 pF with Rz, Cz and Rg scaled to match, which
raises the feedback factor and brings integrator 2's lag at ss to 20.9 ns
and its gain to 0.81. A larger Rz alone (tau_z = 0.4 at the old C2) made
the lag longer, 27.5 ns at ss, because Rz is the feedback at the crossing.
The loop model now carries each case's lag and both gains from the transfer
bench, and r, tau_z and g were chosen again with it: r = 1.7, tau_z = 0.35,
Cz = 0.2 pF and g = 2.8e-3 on the halved swing (verification notes). In
400-clock diagnostic copies of the spectrum deck with the sequencer's cells
replaced by ideal sources, the fitted loop rose from 62.2 to 69.5 dB at ss
and from 68.0 to 69.9 dB at tt.

Late wake-up at ss with the drawn OTA
-------------------------------------

With the extracted core in both integrators, the wake-up at ss took 2.33 us,
and 2.43 us with the input common mode 25 mV above VCM, against 1.57 us on
the schematic (wakeup and wakeup_incm benches at ss, extracted layout).
After CM_EN, integrator 2's output common mode stayed 15 to 20 mV high and
fell only as fast as the CM integrator's integral path.

*Cause.* VBN rose 80 to 100 ns later than on the schematic. Both OTAs'
footer gates, trim-gate presets and integral-capacitor presets hang on VBN,
and the extraction adds about 90 fF an OTA to what the half-OTA header copy
(8 uA) has to charge. When CM_EN released the sense gate, the outputs were
still 40 mV high, while the CMFB average, held at VCM until then and
filtered by its 0.6 us RC, read low. The CM integrator drove the trim gate
the wrong way, and the integral path needed a microsecond to come back. A
smaller second cause: the replicas were written with nf, and for nf the
kit's model gives a 1 um footer finger 9 % more current than the
finger-by-finger devices of the extraction, so VBN was set for a stronger
footer than the drawn one.

*Fix.* The header copy and the N replica in the CVB bias are now a whole
OTA's (16 uA), which charges VBN about twice as fast, and every multi-finger
device of the OTA and the bias is written finger by finger (m), as the
extraction sees it, with mult set to the same count. The kit's model scales
its mismatch by the mult parameter and not by m, and with m alone one tt
mismatch sample kept integrator 1's common mode 20 mV low for the whole
6 us record. Wake-up at ss is then 1.57 us, set by READY, with both common
modes within 5 mV, at most 1.57 us over five ss mismatch samples and 1.90 us
over five tt samples (``signoff sim signoff/stedra.toml wakeup``, extracted
layout). Three other attempts were run at ss on the extracted core. The m
form alone gave 2.32 us. An integral-capacitor preset switch 2.4 times wider
gave 2.42 us, because VBN then charged that capacitor sooner and rose later
still. Releasing CM_EN one clock later passed at 1.57 us, but one of five ss
mismatch samples took 2.39 us.

Model reading 0.012 FS low from an input current in reset
----------------------------------------------------------

The first agreement run at tt put the model at 0.4843 FS against the
transistors' 0.4962 FS, 0.012 FS apart against a row of 0.01 FS.

*Cause.* The bench read each OTA's offset from the integrators held in
reset before INT_RUN, in the modulator deck, where the +0.5 FS input is
applied from the start. The input resistors then carry 0.75 uA a side
through the reset switches into the OTA outputs, and the OTA holds the
input that this current needs, I/gm, at its summing nodes: 3.8 mV at tt.
The model took that for an offset and read 2 x 3.8 mV / 0.6 V low. Reading
the outputs instead (-2.7 mV, the switches' drop) had been wrong the same
way, 0.008 FS apart.

*Fix.* The agreement deck (benches/agreement.sp) first runs the same
circuit with the input at zero up to just before INT_RUN, in the same
ngspice run and so with the same mismatch draws, and takes each OTA's
offset from its summing node less its output over its gain. It then runs
the modulator's conversion from PD release. The model then read 0.4972 FS,
0.0010 FS from the transistors (``signoff sim signoff/stedra.toml agreement
--corner tt``, extracted OTA core).

Detailed record written through a fine output grid
--------------------------------------------------

The second pair of short records for the stand-in check, written on a
0.1 ns grid to resolve the enables' edges, held values of thousands of
volts on every node (CLK up to 29 kV), and the check stopped at its first
crossing.

*Cause.* The spectrum record sets ngspice's ``interp`` option, which writes
the waveforms interpolated onto the transient's output step. With the step
at 0.1 ns, finer than many of the simulator's own steps, the interpolated
values were garbage; on the 1 ns grid of the spectrum records they are not.

*Fix.* The detailed record (``--at detail=1``) no longer sets ``interp``
and writes every time point of the simulation; the spectrum records keep
the 1 ns grid.
