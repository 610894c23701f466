Verification outside CI
=======================

These notes keep the runs that CI does not make, because they take too long
or need a case that signoff's corners do not hold. Each figure names the run
that made it and says whether it comes from the model or the schematic.

Ideal loop
----------

The ideal continuous-time loop (``stedra/model.py``) advances both
integrators, the direct path Rz with Cz and the resonator exactly over each
clock, in segments split at the DAC edges. Each case takes its RC product
against tt, its DAC delay (the mean of DAC1's four mid-scale crossings after
CLK from the comparator bench), and from the transfer bench (below) the gain
of each integrator in place against the ideal integrator and the lag of
integrator 2's output. The comparator sees what the ideal loop held that lag
earlier, which for a 1-bit loop is the same as a DAC that much later, so the
model adds the lag to the DAC delay. Integrator 1's small phase, a lead of
up to 7 ns at tt from its nulling resistor, is not carried. The crossings'
RC products come from a 200 kOhm res_high_po and a 56.1 um MIM square
simulated with the crossing runner's model files (below), and their delays
from the comparator and transfer benches run at those crossings.

We chose r = 1.7, tau_z = 0.35, Cz = 0.2 pF and g = 2.8e-3 with the lags and
gains of each candidate's own circuit: the transfer bench ran every
candidate's C2 and Rz at all six cases, and the model swept r (1.4 to 2.2)
and g at each of them (diagnostic copies of the bench and ``stedra.model``;
the runs are in the failure notes). C2 is 1.34 pF, so at tt Rd2 =
2.22 MOhm, Rz = 26.1 kOhm and Rg = 5.67 MOhm. ``make loop-sqnr`` gives, for
a 0.5 FS sine over 65536 clocks (model, 25 December 2026):

.. list-table::
   :header-rows: 1

   * - Case
     - RC product
     - DAC + integrator 2 delay (ns)
     - Gains, integrator 1 / 2
     - SQNR, 30.4 kHz (dB)
     - SQNR, 24.9 kHz (dB)
   * - tt
     - 1.000
     - 12.0 + 14.5
     - 0.926 / 0.826
     - 74.18
     - 72.13
   * - ss
     - 1.216
     - 26.0 + 20.9
     - 0.910 / 0.812
     - 70.94
     - 70.59
   * - ff
     - 0.801
     - 7.25 + 13.9
     - 0.909 / 0.805
     - 74.28
     - 72.34
   * - ss devices, low R and C
     - 0.722
     - 26.0 + 16.6
     - 0.892 / 0.788
     - 66.31
     - 65.85
   * - ff devices, high R and C
     - 1.350
     - 7.25 + 16.2
     - 0.935 / 0.831
     - 68.31
     - 66.98
   * - ff at 1.045 V
     - 0.801
     - 9.4 + 14.1
     - 0.908 / 0.804
     - 73.99
     - 72.31

Every corner holds 70 dB, but the two crossings of passives against
transistors fall 4.2 and 3.0 dB short. Five attempts are recorded:

- The plan's values (r = 1.6, tau_z = 0.3, g = 1.6e-3) with the first
  cut's delays (20, 40 and 12.5 ns) gave 61.5 dB with ss devices and low R
  and C, where y2 swung 0.25 V a side.
- A sweep of r, tau_z and g over those delays gave at best 66.6 dB at the
  crossings, with r = 2.0, tau_z = 0.25 and g = 1.0e-3.
- With the symmetric DAC's shorter delays and the delays that the RC strobe
  then gave at the crossings (22.4 and 13.2 ns), the best worst case was
  69.46 dB with the design of that time.
- With the strobe that follows the transistors the slow devices keep 26 ns
  when R and C are low, and the fast ones keep 7.25 ns when R and C are
  high, which widens the span. The best design then held 67.56 dB at its
  worst crossing, against 67.22 dB for r = 1.8, tau_z = 0.21, g = 1.0e-3.
- With integrator 2's lag carried, every case's delay grows by 14 to 21 ns
  and the span of delays widens again. Among the candidates whose corners
  hold 70 dB, the best worst crossing was 65.85 dB (the present design,
  above); designs that raise the crossings to 67 dB drop ss to 68 to 69 dB.

The limit comes from the loop itself. A 1-bit loop is blind to the scale of
its filter, so what sets its noise transfer function is r times the RC
product, tau_z times the RC product and the delay over the period. The RC
product spans 0.72 to 1.35 across the crossings, a factor of 1.87 in the
effective r, and the slow transistors, which bring the longest delay, meet
the smallest RC product. A second-order 1-bit loop at OSR 64 peaks near
74 dB, so no single set of r, tau_z and g keeps 70 dB over that span. The
corners, which the specification's rows name, hold with 0.6 dB or more.

Integrator transfers
--------------------

``make transfer`` runs the transfer bench at tt, ss, ff, ff at 1.045 V and
the two crossings. With both integrators running and their loops closed, it
drives DAC2's nodes and then DAC1's with 1 V of differential AC, solves the
two responses for each integrator's own transfer, and divides each by the
ideal active-RC transfer of the loop model at the RC product that a test
resistor and capacitor in the same deck measure. It prints each transfer's
gain at 1 MHz and its delay, the phase at 5 MHz over 2 pi f. On the present
circuit (25 December 2026, schematic):

.. list-table::
   :header-rows: 1

   * - Case
     - RC product
     - Integrator 1 gain, delay (ns)
     - Integrator 2 gain, delay (ns)
   * - tt
     - 1.0045
     - 0.926, -7.0
     - 0.826, 14.5
   * - ss
     - 1.2218
     - 0.910, 0.5
     - 0.812, 20.9
   * - ff
     - 0.8048
     - 0.909, -2.8
     - 0.805, 13.9
   * - ff at 1.045 V
     - 0.8048
     - 0.908, -2.4
     - 0.804, 14.1
   * - ss devices, low R and C
     - 0.7253
     - 0.892, 5.0
     - 0.788, 16.6
   * - ff devices, high R and C
     - 1.3557
     - 0.935, -12.2
     - 0.831, 16.2

Integrator 2's figures are those of its DAC path; its input from x1 agrees
within 0.1 ns and 0.006. On the circuit before C2 was doubled the same bench
gave integrator 2 0.73 of its gain and 15.5, 22.3 and 14.7 ns of lag at tt,
ss and ff. On that circuit T / (1 + T), from integrator 2's loop gain in
the stability bench, gave lags 1.5 to 2.5 ns shorter.

Loop model
----------

The loop model (``stedra/model.py``, ``BuiltLoop`` and ``run_loop``) is
the ideal loop above with the built blocks' figures in place of design
values. The ``model`` bench of signoff/stedra.toml (benches/model_run.py)
runs three block decks through signoff's header and cells at the corner
and sample it is given, builds the model's parameters from their figures
and prints ``sndr_db``, which the ``sndr`` and ``sndr_stretch`` rows judge,
with every parameter it used. No parameter is typed in, and nothing is
kept between runs.

- The transfer bench gives the RC product, each integrator's gain in place
  against the ideal one (integrator 2's from DAC2 and from x1 apart),
  integrator 2's lag, the resonator's gain in place, each OTA's gain in
  place (its output over its summing node at 10 kHz, with the integrator's
  real load), each OTA's offset (summing node and output with the
  integrators closed at DC, as the reset switches close them) and the noise
  estimate. The noise is ngspice's ``.noise`` of both integrators and the
  resonator, referred from the comparator's input to the differential
  input, thermal and flicker, integrated from 100 Hz to 78.125 kHz. The
  model injects it as a seeded white sequence of the same in-band power,
  held over each clock, at the input. It is an estimate, since ngspice has
  no periodic noise analysis, and the DAC switches', the references' and
  the comparator's noise are not in it (the DAC resistors' are).
- The comparator bench gives each DAC node's rise and fall, its
  mid-scale crossing after the comparator's own clock (the CLK pin's delay
  to it taken out), each node's two settled levels and the comparator's
  trip point. The model switches each half of each DAC at its own time,
  plus integrator 2's lag, so the strobe's and the DAC's delay at each
  corner come from the corner's own run.
- The OTA range deck (benches/ota_range.sp) sweeps the OTA in a closed
  loop through its rails and gives the output swing a side at which its
  gain has halved, the smaller of the two ways. The model clips each
  integrator's output there at every clock edge and says so, so a loop that
  overloads reads low. The clip is harder than the OTA's real compression.

The model is advanced exactly over each clock in segments split at the
DAC edges, with the OTAs' finite gains as leaks on the summing nodes and
their offsets as constant currents. OTA UGBW enters through the transfer
bench's gains and lag in place, not as a separate pole. Integrator 1's
own phase (a lead of up to 7 ns) is not carried. The SNDR is that of a
-6 dBFS sine at 30.36 kHz (bin 199 of 65536 clocks, prime, after 500
settling clocks) through a Hann window, whose leakage from a coherent tone
stays in the tone's three bins, in-band bins up to 78.125 kHz. The bench
takes about 90 seconds a corner. Its tests are in
``tests/test_loop_model.py``, ``tests/test_blocks.py`` and
``tests/test_transfer.py``.

The model bench of the CI run of 26 December 2026 (``signoff run
signoff/stedra.toml``, the tt, ss and ff rows) and ``make model-crossings``
of the same day (the other rows) gave (model, parameters from the extracted
OTA core in both integrators and the other blocks as schematics):

.. list-table::
   :header-rows: 1

   * - Case
     - SNDR with noise (dB)
     - SQNR, noise off (dB)
     - Noise in band (uV rms)
     - Integrator 2 lag (ns)
     - DAC1 edges after the comparator's clock (ns)
     - Peaks x1 / y2 (V a side), OTA range (V)
   * - tt
     - 70.76
     - 72.82
     - 40.2
     - 16.5
     - 11.6 to 11.7
     - 0.050 / 0.021, 0.226
   * - ss
     - 69.18
     - 71.20
     - 42.3
     - 23.8
     - 24.4 to 26.1
     - 0.047 / 0.019, 0.285
   * - ff
     - 71.14
     - 73.34
     - 39.5
     - 15.9
     - 7.1 to 7.2
     - 0.065 / 0.027, 0.118
   * - ff at 1.045 V
     - 71.13
     - 72.99
     - 39.5
     - 16.2
     -
     -
   * - ss devices, low R and C
     - 64.10
     - 65.17
     - 33.1
     - 19.0
     -
     - 0.094 / 0.058, 0.289
   * - ff devices, high R and C
     - 66.42
     - 68.61
     - 51.2
     - 18.5
     -
     - 0.041 / 0.017, 0.116

``make model-crossings`` runs the model bench at ff with ``--at vdd=1.045``
and, through
``scripts/crossing.py``, with the ss and ff headers' resistor and capacitor
files swapped. Every corner holds the specification's 66 dB with 3.1 dB or
more. With ss devices and low R and C the model gives 64.10 dB, under
66 dB, and with ff devices and high R and C 66.42 dB. These are the
crossings of finding 26 of the design review, which the specification's
corners do not hold, and they stay in the pending file.

The planted fault ``c1_small`` (tests/faults/c1_small.patch, integrator
1's capacitors drawn at a tenth of their area in the loop filter that the
macro and the transfer bench both instance) is caught by the ``sndr`` row:
the transfer bench reads integrator 1's gain at 6.7 to 7.0 times the
ideal, the model clips at the OTA's range in a fifth of its clocks at tt
and gives 32.2, 28.9 and 31.5 dB at tt, ss and ff (faults run of the CI run
of 26 December 2026). Before the transfer bench took each transfer's sign at
1 MHz, this fault stopped the bench with an error, because the small C1
moves the lossy integrator's pole up to 50 kHz, near the sweep's lowest
frequency.

Model against the transistors
-----------------------------

The ``agreement`` bench (benches/agreement_run.py) runs at every corner and
in three mismatch samples at tt. It runs the transfer and OTA range decks
for what does not depend on the sample (the RC product, each integrator's
gain and integrator 2's lag in place, the OTAs' gains in place and the OTA
range), and the agreement deck (benches/agreement.sp) for the rest. That
deck holds the modulator bench's circuit and stimulus
(benches/modulator_circuit.spice). In one ngspice run, and so with one set
of mismatch draws, it first holds the input at zero until just before
INT_RUN and takes both OTAs' offsets from the integrators in reset, and
then runs the modulator's conversion of +0.5 FS from PD release. From that
record ``stedra/agreement.py`` reads each DAC node's two levels and its
rise and fall after the comparator's clock, and the comparator's trip, the
midpoint of the gap in integrator 2's output at the sampling instants that
separates the decisions. The model then converts +0.5 FS from the
integrators' reset, with no noise, and both bitstreams go through the
180-clock sinc2 window after 20 settling clocks. The bench prints
``error_fs``, the difference of the two readings, which the
``model_agreement`` and ``model_agreement_mismatch`` rows judge, with both
readings and every parameter. It takes 12 to 25 minutes, most of it the
transistor deck.

``signoff sim signoff/stedra.toml agreement --corner tt`` (and ss, ff, and
tt with ``--samples 3``) of 26 December 2026 gave (model against the
transistor macro with the extracted OTA core in both integrators):

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors (FS)
     - Model (FS)
     - error_fs
     - OTA1 / OTA2 offset (mV)
     - Comparator trip (mV)
   * - tt
     - 0.49621
     - 0.49719
     - 0.00098
     - 0.00 / 0.00
     - 0.36
   * - ss
     - 0.49597
     - 0.49695
     - 0.00098
     - 0.00 / 0.00
     - 0.12
   * - ff
     - 0.49280
     - 0.49621
     - 0.00342
     - -0.01 / -0.01
     - 0.15
   * - tt, sample 1
     - 0.49499
     - 0.49621
     - 0.00122
     - 0.15 / -0.50
     - 1.31
   * - tt, sample 2
     - 0.49548
     - 0.49744
     - 0.00195
     - 0.06 / -0.58
     - -6.50
   * - tt, sample 3
     - 0.49426
     - 0.49597
     - 0.00171
     - 0.35 / -0.60
     - -8.38

Every case holds the rows' 0.01 FS with 0.0066 FS or more to spare. The
model reads high in every case, by about 0.001 FS at tt and ss and
0.0034 FS at ff, where the OTAs' gain in place is lowest (41 and 44) and
the transistors' reading falls furthest below 0.5 FS. From tt's readings,
the model's and the transistors' move by -0.0010 and -0.0012 FS in
sample 1 and by -0.0012 and -0.0020 FS in sample 3, where OTA1's offset is
largest, and by +0.0003 and -0.0007 FS in sample 2. The first run read the offsets with
the +0.5 FS input applied and missed at tt (0.012 FS); the failure notes
give its cause. The comparator's trip is read from a few hundred
decisions, to about 1 mV, and through the resonator it moves the reading
by under 0.0005 FS.

The model and agreement benches add nine runs to CI (three model runs,
three agreement runs at the corners and three in mismatch samples) and the
C1 fault three more model runs. The clean-clone CI run of 26 December 2026
(``.ci/run`` with an empty HOME) ended SIGNOFF PASS for both configurations
in 2840 s, with its spec check at 2664 s, while the five 4096-clock
spectrum records and a short record ran on the same eight cores; the
longest single run, the agreement bench at tt, took 1833 s of wall time
there. Its time on an idle machine was not measured. A first clean-clone
run the same day, with the modulator bench's time-out still at
20 minutes, failed on that time-out at all three corners under the same
load, and its faults run caught all three planted faults.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings that
the specification's ranges allow. The fast and hot case at 1.045 V is the ff
corner with ``--at vdd=1.045``. Slow and cold at 1.045 V is the ss corner
itself. signoff ties the resistor and capacitor models to the process
corner, so ``scripts/crossing.py`` reruns the ss or ff deck with the other
extreme's resistor and capacitor files. The kit's files also shift the
active, well and poly dimensions that the transistor models use, and those
stay at the transistors' corner, so the resistors keep the transistors'
poly width tolerance. The RC product is then 0.722 of tt with ss devices and
1.350 with ff devices.

The ota and comparator figures below are from the run of 25 December 2026
on the circuit with C2 = 0.67 pF, which these two benches do not contain.
The stability, wakeup and modulator figures are from ``make crossings
CROSSING_BENCHES="stability wakeup modulator"`` on the present circuit, run
later the same day (schematic). ``make crossings`` runs the same commands
one after the other.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff at 1.045 V
     - ss devices, low R and C
     - ff devices, high R and C
   * - ota: UGBW (MHz), gain (dB), forward bias (V)
     - 27.5, 35.1, 0.305
     - 18.2, 36.8, 0.425
     - 26.8, 35.4, 0.306
   * - stability: integrator 1 PM, DM / CM (deg)
     - 71.9 / 94.5
     - 76.1 / 109.9
     - 67.1 / 99.9
   * - stability: integrator 2 PM, DM / CM (deg)
     - 83.0 / 76.6
     - 84.8 / 120.9
     - 81.3 / 69.1
   * - comparator: DAC1 mean delay (ns), strobe margin (ns)
     - 9.41, 4.42
     - 26.0, 8.83
     - 7.25, 3.21
   * - wakeup (us), final CM of integrators 1 / 2 (mV)
     - 1.57, -0.79 / -0.78
     - 1.57, -0.47 / -0.40
     - 1.83, -0.67 / -0.66
   * - modulator: +0.5 FS reading (FS), power (uW)
     - 0.4945, 58.4
     - 0.4945, 42.5
     - 0.4955, 65.3

Every block works at every crossing and every row that the benches print
holds there. The earlier run of these crossings, on the circuit with the RC
strobe and the first CM integrator, missed four figures: with ss devices
and low R and C the strobe came before the slow 1 mV decision and the
modulator fell into a limit cycle at 0.400 FS, and the common mode took
5.5 us to settle, and with ff devices and high R and C integrator 2's CM
phase margin was 53.3 degrees and wake-up took 2.15 us. The strobe that
follows the transistors and the CM integrator's changes (failure notes)
removed all four.

Input common mode
-----------------

The ``wakeup_input_cm`` row holds the wake-up with the input common mode 25
mV either side of VCM, the range of the macro's operating conditions. ``make
incm-sweep`` runs the same bench (zero differential input, 6 us record) at
50, 75 and 100 mV either side of VCM at tt, ss and ff, with the extracted
core in both integrators (27 December 2026). Each cell gives the wake-up in
us and integrator 1's output common mode against VCM at the end of the
record in mV.

.. list-table::
   :header-rows: 1

   * - Input common mode (V)
     - tt
     - ss
     - ff
   * - 0.450
     - 1.57, -0.37
     - 2.90, 4.81
     - 1.57, -0.39
   * - 0.475
     - 1.57, -0.40
     - 2.50, 1.86
     - 1.57, -0.40
   * - 0.500
     - 1.57, -0.46
     - 1.57, 0.32
     - 1.57, -0.38
   * - 0.600
     - 1.57, -0.57
     - not settled, -10.27
     - 1.57, -0.45
   * - 0.625
     - 1.57, -0.60
     - not settled, -17.49
     - 1.57, -0.46
   * - 0.650
     - 1.57, -1.31
     - not settled, -24.34
     - 1.57, -0.48

At tt and ff every point holds the row. At ss the row still holds 50 mV
below VCM, and integrator 1's common mode enters the 10 mV band late further
down (2.50 and 2.90 us). Above VCM at ss it settles outside the band, so the
wake-up measurement finds no settling within the record and the make target
exits with an error. Integrator 2's common mode ends within 0.6 mV of VCM at
every point. We have not traced why ss alone moves, so the input range stays
at the 25 mV that CI checks.

Transistor spectrum
-------------------

``make spectrum`` runs the transistor macro (schematic, with the sequencer's
standard cells) from the PD falling edge with a -6 dBFS sine, drops 128
clocks after INT_RUN and analyses the next CLOCKS decisions of DOUT with a
Hann window, the signal in its bin and the two beside it, and in-band bins
up to 78.125 kHz. The transient runs at reltol 1e-5 with steps of at most
0.5 ns, so that the DAC edges are resolved well under 0.1 ns, and uses KLU,
which took 168 s against 249 s with the default solver on a 4.2 us test
run. A 1024-clock record takes 80 to 100 minutes on one ngspice thread, so
the 4096-clock record takes five to six hours a corner. About 70 % of the
devices are the sequencer's standard cells, which ngspice evaluates at every
time point and which take about 80 % of the run time. With 1024 clocks and
the signal in bin 3 (29.3 kHz) only bins 5 to 8 hold noise, so these SNDR
figures are diagnostic and move by several dB from record to record: twenty
1024-clock records of the present ideal loop, started 200 to 4000 clocks
into one run, give 69.2 to 80.4 dB at tt (median 73.5) and 66.4 to 77.9 dB
at ss (median 71.1) (model).

``make spectrum-fast`` runs the same deck with a stand-in for the
sequencer: ideal sources at the step table's times for the enables and one
XSPICE flip-flop that retimes DEC AND READY on the CLK falling edge, as the
sequencer does. The analog macro is unchanged. It is a diagnostic bench,
about three to five times faster than the macro's, and its records are not
the specification's transistor spectrum.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - SNDR (dB)
     - HD2 (dBc)
     - Floor (dBFS a bin)
   * - First DAC drivers, with the direct path and resonator
     - tt
     - 54.42
     - -54.5
     - -66.5
   * - First DAC drivers, with the direct path and resonator
     - ss
     - 53.30
     - -53.4
     - -65.4
   * - Twin retiming flip-flops
     - tt
     - 69.01
     - -75.1
     - -81.1
   * - Twin retiming flip-flops
     - ss
     - 32.95
     - -34.7
     - -45.1
   * - One retiming master
     - ss
     - 62.62
     - -65.1
     - -74.7
   * - Resistor in series with C1 (RC strobe)
     - tt
     - 70.78
     - -74.0
     - -82.9
   * - Resistor in series with C1 (RC strobe)
     - ss
     - 52.03
     - -52.5
     - -64.2
   * - Tracking strobe and lvt latch, C2 = 0.67 pF
     - tt
     - 70.11
     - -72.7
     - -82.2
   * - Tracking strobe and lvt latch, C2 = 0.67 pF
     - ss
     - 58.56
     - -67.0
     - -70.7
   * - C2 = 1.34 pF, loop chosen with integrator 2's lag (present circuit)
     - tt
     - 65.01
     - -68.0
     - -77.1
   * - C2 = 1.34 pF, loop chosen with integrator 2's lag (present circuit)
     - ss
     - 69.68
     - -75.2
     - -81.8
   * - Schematic OTA, stand-in sequencer (``make spectrum-fast``)
     - tt
     - 67.87
     - -76.2
     - -80.0
   * - Extracted OTA core and whole-OTA bias replica, stand-in sequencer
       (``make spectrum-fast``, present circuit)
     - tt
     - 73.60
     - -80.4
     - -85.7

The first two rows used r = 2.0, tau_z = 0.25, the first CMFB and the
first DAC drivers, whose halves switched with unequal rise-to-fall
differences. The later rows have the final coefficients and CM integrators.
The twin retiming flip-flops made the halves symmetric and lifted tt to
69.0 dB, but at ss a late decision could be captured differently by the two
flip-flops. The single master removed that, and the ss record then showed
the loop's own shortfall: integrator 1's right-half-plane zero added about
40 ns to the loop delay at ss. The resistor in series with C1 removed it
(tt 70.8 dB), but the ss record of that circuit caught one metastable
capture of the slow latch in mid-window and fell to 52.0 dB. Both are in
the failure notes. Every run is ``make spectrum CLOCKS=1024 BIN=3
CORNER=tt`` or ``CORNER=ss`` of 25 December 2026 on the circuit of its row,
except the last two, which are ``make spectrum-fast CLOCKS=1024 BIN=3
CORNER=tt``, the last of 26 December 2026 on the drawn core.

The circuit with the lvt latch and C2 = 0.67 pF held no such clock at ss:
a least-squares fit of x1's change over each clock to the decisions leaves
no clock above 9 times the median error, and it puts DAC1's effective delay
into integrator 1 at 27 ns, the DAC's own 26 ns. Its 58.6 dB was still
13 dB under the ideal loop, with the excess in bins 7 to 17, in band and
just above it, so the noise transfer function was less deep than the ideal
one. The cause was integrator 2's lag, which the failure notes describe;
C2 was doubled and the loop's coefficients chosen again with the lag
carried. At tt that circuit gave 70.1 dB, within the scatter of this short
record of the ideal loop's 72.2 dB.

On the present circuit the ss record gives 69.7 dB, inside the spread of
the ideal loop's short records. The two tt records give 65.0 dB with the
sequencer's cells and 67.9 dB with the stand-in, both under the lowest of
the ideal loop's twenty tt records (69.2 dB); their bits part within the
settling clocks, so they are two draws of the same loop. A least-squares
fit of x1's and x2's change over each clock of the ``make spectrum``
records to the input, the two decisions that act in it and the states, run
closed as a clock-to-clock loop, gives 70.0 dB at tt and 72.8 dB at ss over
4096 clocks, and 67.2 to 80.1 dB at tt over twenty 1024-clock records. The
tt records' shortfall is therefore not in the loop's linear dynamics, and
its cause is not found yet. Two 4096-clock diagnostic copies of the earlier
1024-clock decks, edited to the present integrator 2 and resonator values,
with the sequencer's cells replaced by ideal sources and the decisions read
from the comparator's D, gave 74.11 dB at tt (HD2 -82.0 dBc) and 69.82 dB
at ss (HD2 -75.9 dBc) with the signal in bin 13 (schematic). They are not
make targets. ``make spectrum CLOCKS=4096 BIN=7`` and ``make spectrum-fast
CLOCKS=4096 BIN=7`` at tt and ss were started on 25 December 2026 on that
circuit and have no record on file; the drawn core's records are below.

With the drawn core, the transistor spectrum at tt was run again with the
stand-in sequencer: ``make spectrum-fast CLOCKS=1024 BIN=3 CORNER=tt`` took
62 minutes on one ngspice thread and gave 73.6 dB (extracted OTA core in
both integrators, the other blocks as schematics). A 4096-clock record of
the same bench would take over four hours, so the short record stands in
for it. It leaves out what the short record always does: with the signal in
bin 3 only bins 5 to 8 hold noise, so the figure moves by several dB from
record to record, and the third and higher harmonics fall above the band,
where the 4096-clock record's signal in bin 7 keeps the third and fourth in
it. It also leaves out the sequencer's standard cells, which the stand-in
replaces with ideal sources and one XSPICE flip-flop. The same short record
on the drawn core with the earlier half-OTA bias replica, written with nf,
gave 70.85 dB (HD2 -72.5 dBc). A 4096-clock record of that circuit, started
with it, was stopped unfinished.

4096-clock records on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make spectrum-fast CLOCKS=4096 BIN=7`` was started at tt, ss and ff on
26 December 2026 at 06:13, each on its own ngspice thread, and ``make
spectrum-crossings`` (the same record at the two RC-against-transistor
crossings, from the ss and ff decks) beside them. Each record is 128
settling clocks and 4096 analysed ones with the signal in bin 7
(17.09 kHz), about four and a half hours of CPU on one thread. The
transient carries no device noise, so the model is compared with its noise
estimate off: ``make model-record`` runs the model bench at the same corner
with ``--at clocks=4096 --at bin=7 --at settle=128`` and prints the model's
SQNR for the same record (the sine from time zero, the loop released on
the INT_RUN edge at 1.5 us, the same settling, window and bins), and the
spread of 20 later records of the same model run, since one record of a
1-bit loop moves by several dB with any small change.

The ff record finished at 10:58: 70.50 dB, HD2 -84.5 dBc, HD3 -90.3 dBc,
HD4 -77.5 dBc, a floor of -91.1 dBFS a bin and peaks of 0.063 and 0.024 V
a side (stand-in record, extracted OTA core), 1.2 dB below the model's
71.67 dB over the same clocks, so ff holds the 3 dB comparison. The tt and
ss records and the crossing with ff devices and high R and C were still
running then, after 3 hours 59 minutes of CPU each shared with two CI
runs, so the tt and ss figures and their comparison are not on record yet
and stay in the pending file. ``make model-record`` of
the same day gave the model's side of the comparison (model, noise off,
parameters from the extracted core):

.. list-table::
   :header-rows: 1

   * - Case
     - Model, the transistor record's clocks (dB)
     - Model, 20 later records: low, median, high (dB)
     - Transistor record (dB)
   * - tt
     - 75.00
     - 71.51, 73.27, 75.59
     - running
   * - ss
     - 71.93
     - 72.06, 72.83, 73.31
     - running
   * - ff
     - 71.67
     - 71.73, 72.67, 73.38
     - 70.50
   * - ss devices, low R and C
     - 62.91
     - 63.04, 64.95, 65.37
     - 63.20
   * - ff devices, high R and C
     - 68.10
     - 68.15, 69.03, 70.99
     - running

The crossing rows come from ``scripts/crossing.py model CASE --at
clocks=4096 --at bin=7 --at settle=128``. The record with ss devices and
low R and C finished at 10:35: 63.20 dB, HD2 -72.4 dBc, HD3 -76.8 dBc,
HD4 -69.0 dBc, a floor of -83.8 dBFS a bin, and peaks of 0.091 and
0.049 V a side on x1 and x2 (stand-in record, extracted OTA core). The
model gives 62.91 dB over the same record, 0.3 dB below it. The crossing
runner in memory when it started predates the change that hands the
record's settings to the post, so its post stopped on SIGNOFF_CLOCKS; the
figures are from ``benches/spectrum_post.py`` rerun on its record with
SIGNOFF_CLOCKS=4096, SIGNOFF_BIN=7 and SIGNOFF_SETTLE=128. The only transistor record on
file for the drawn core is the 1024-clock stand-in record at tt above
(73.6 dB, signal in bin 3). The model over that record's clocks gives
67.82 dB, 5.8 dB below it, and 67.85 to 77.58 dB (median 70.96) over 20
later 1024-clock records (``make model-record CORNER=tt CLOCKS=1024
BIN=3``), so the transistor figure lies inside the model's own spread of
short records, which is as wide as 10 dB because only bins 5 to 8 hold
noise. That record is the faster equivalent that stands in for the
4096-clock ones here. It leaves out ss and ff, the third and fourth
harmonics in band, and a comparison tighter than the short record's
scatter.

Stand-in sequencer
~~~~~~~~~~~~~~~~~~

``make standin-check`` runs a short record at tt (300 clocks after 20
settling clocks, signal in bin 1, the spectrum bench's tolerances) with
the sequencer's cells (``record_cells`` bench, the spectrum deck) and with
the stand-in (``record_standin``, the spectrum-fast deck), both writing the
enables, their complements, the DAC nodes and both integrators' outputs at
every time point, and ``scripts/standin_check.py`` compares the two. The
stand-in passes where every enable and complement switches within 1 ns of
the cells', and, up to the first decision that differs, every DAC node
crosses mid-scale within 0.1 ns of the other record's and both
integrators' outputs agree within 1 mV at every clock edge.

Three comparisons were made on 26 December 2026, the second and third on
the same record with the cells:

.. list-table::
   :header-rows: 1

   * - Run
     - Enables (ns)
     - DAC edges (ns)
     - Outputs (mV)
     - Clocks alike of 329
     - Verdict
   * - Stand-in enables 0.3 ns after the CLK source edge, records on the
       1 ns grid, true enables only
     - 0.44
     - 0.0002
     - 2.44
     - 40
     - missed on the outputs
   * - The same stand-in, every time point, complements too
     - 0.99
     - 0.0035
     - 2.45
     - 40
     - missed on the outputs
   * - Stand-in enables and complements at the cells' crossings
     - 0.003
     - 0.0041
     - 0.21
     - 286
     - holds

In the first two pairs the cells' enables crossed half DVDD 0.5 to 1.0 ns
after the stand-in's (each complement later than its enable), and
INT_RUN_N's 0.76 ns left integrator 1's output 0.44 mV apart from the first
clock on. Integrator 2 integrated that difference to 2.45 mV by the 40th
decision, where the records parted. The stand-in now puts each enable and
complement where the cells put it at tt, and the third pair holds every
tolerance for 286 clocks. Once the records part they are two draws of one
loop. The 4096-clock records above were started with the earlier stand-in,
whose enables differ from the cells' only at start-up, 128 clocks before
the analysed record. A pair in between, written on a 0.1 ns grid, gave no
figures (failure notes).

Drawn OTA core
--------------

``make layout`` draws the OTA core in Magic from the kit's device
generators and writes build/layout/ota.gds, and ``make layout-png`` makes
the picture in doc/ota_layout.png from that GDS. The core measures
127.3 um by 111.1 um, 14147 um2 (``ota.area_um2`` of ``signoff run
signoff/ota.toml``, drawn layout). It has four parts:

- The NMOS DTMOS pair in deep n-well, A B B A with a dummy at each end.
  Each device's two units share one p-well tapped to its gate, and the
  p-well of xmnp is a ring around that of xmnn, split from it by an n-well
  moat. An n-well ring and n-tap ring at AVDD close the deep n-well.
- The PMOS DTMOS pair above it, A B B A with dummies. The well of xmpn wraps
  that of xmpp, the other way round from the NMOS pair, so each input
  carries one outer and one inner well. The header and its resistor sit
  above the row.
- The passives east of the pairs: the two 1 MOhm sense resistors
  interleaved, the integral resistor, and the four MIM capacitors.
- The CMFB row along the bottom: footer and trim, sense device, the CM
  integrator's pair in a common-centroid row of its own (A B B A with
  dummies), its PMOS loads in one symmetric row and its NMOS mirror.

A channel between the two pairs carries the inputs and outputs on met3 and
met4, and its output tracks run straight into the passives' pads. Every
port leaves on a met3 pin at the west edge. The extraction gives
206 fF on INP and 210 fF on INN (Magic, C only).

``signoff run signoff/ota.toml`` of 26 December 2026 ends SIGNOFF PASS:
zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match of 34 devices and 13 ports, and the planted fault of the two NMOS
input p-wells drawn as one caught by LVS. The extracted core alone, with
2 pF on each output, gives a unity-gain bandwidth of 23.8 MHz at tt,
14.9 MHz at ss and 23.2 MHz at ff (extracted layout), against 24.5 MHz at
tt on the schematic with the same bench (``signoff sim signoff/ota.toml ota
--corner tt --schematic``). Its deck holds the schematic CVB bias, fed
through the bench's IBIAS mirror, and the well junctions below as
schematics, which signoff notes as kit devices in no layout. Antenna and
density rules were not run.

``signoff run signoff/stedra.toml`` simulates this extraction in both
integrators of every macro bench, with the other blocks as schematics. Each
bench's cells.spice holds the extracted OTA, but signoff's table reads "met
on the schematic", because the macro as a whole is not drawn. With the
extracted core, the wake-up at ss first took 2.33 us because VBN rose late,
and the CVB bias was changed (design failures). The CI run of 26 December
2026 then meets every row that the schematic met.

Magic's extraction gives every well a flat area capacitance of 0.12 fF/um2
to the substrate or the deep n-well, and no junction. The ``ota_wells``
subcircuit, which sits beside the OTA in both integrators and in the core's
bench, adds the junctions and their leakage at the drawn areas and
perimeters: the kit's ``ps2dn`` diode for the deep n-well and for each
n-well, and for each p-well the ``pw2dn`` capacitance at 0.55 V of reverse
bias less what Magic extracts. The n-wells are counted about twice in
capacitance, which is pessimistic.

Sequencer
---------

The ``sequencer`` bench of signoff/stedra.toml (benches/sequencer_run.py)
compiles rtl/sequencer.sv in Icarus with two testbenches and prints a count
from each.

- benches/sequencer_tb.sv releases PD at ten phases of the clock (1 ps and
  3 ps either side of the rising and of the falling edge, and mid-phase),
  asserts PD within each step of the power-up and after READY, gives PD
  pulses shorter than a clock (one across a rising edge), and feeds DEC a
  seeded xorshift stream that changes 10 to 30 ns after each rising edge. A
  reference model in the bench holds its own step table (two synchronizer
  stages, then steps 0, 5, 9 and 13) and predicts every output 1 ns ahead
  of each clock edge and 10 ps after each PD assertion. Each output that
  differs at a check counts as one failure. The bench makes 1846 checks.
- benches/sequencer_reset_tb.sv starts three copies with every flop and PD
  unknown. In the first the clock runs, PD is asserted after three clocks,
  held for eight and released through READY and 14 clocks beyond, and the
  outputs are checked 1 ns ahead of every edge. In the other two the clock
  is held low or high and the outputs are checked 1 ns, 10 ns, 100 ns and
  1 us after PD rises. Each unknown output at a check counts once.

``signoff sim signoff/stedra.toml sequencer`` of 26 December 2026 printed
``failures = 0`` and ``unknown_outputs = 0``. The planted fault
``sequencer_early_release`` (the CM and RUN step counts swapped, so INT_RUN
rises before CM_EN) gave 720 failures in ``signoff run signoff/stedra.toml
--only faults``, and tests/test_sequencer_bench.py shows the reset test
counting 9 unknown outputs when the DOUT flop loses its asynchronous clear.
The benches are zero-delay RTL simulations, so the first synchronizer
stage never goes metastable and a release 1 ps ahead of an edge counts as
ahead of it. The gate-level netlist is not simulated in Icarus; the macro
benches run it as kit cells in ngspice.

The macro benches run the sequencer as kit cells: scripts/netlist_spice.py
writes Yosys's JSON netlist as a SPICE subcircuit, taking each cell's port
order from the kit's cell SPICE. It replaced a writer that read Yosys's
Verilog. For the present RTL both give the same 35 cells and connections
under other names, and ``signoff sim signoff/stedra.toml modulator --corner
tt`` read 0.49621 FS at 67.152 uW and 0.75 ones with either netlist (26
December 2026, extracted OTA core).

``make flow`` (and the ``flow`` bench) runs scripts/flow.sh, which takes
rtl/sequencer.sv through the kit's stock OpenROAD flow on sky130hd with the
settings in flow/sequencer, up to the routed and finished block, and then
times the final database with the flow's SPEF, one corner loaded at a time
(ss_100C_1v60 and ff_n40C_1v95). The flow's own ``make lvs`` is not run. The
SDC sets a 100 ns clock and a 5 % derate, early and late, on cells and nets.
DEC arrives 10 to 45 ns after the rising edge and is taken on the falling
edge, the outputs have 25 ns budgets, and PD is bounded to one period with
no hold check, because its release reaches the counter only through the
synchronizer. The budgets count from the mean clock arrival, so the SDC is
read again once the tree is built and timing is repaired there in place of
the stock step.

``make flow`` of 26 December 2026 took 57 to 62 s on two threads, and the
``flow`` bench took 60 s in the CI run on a clean clone that day (804 s for
the whole of .ci/run, beside the other benches). Both gave
these figures on the routed layout with the flow's SPEF (a 60 um by 60 um
die, 712 um2 of cells at 30 % utilization):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack (ns)
     - 3.972
     - 4.699
   * - Worst hold slack (ns)
     - 0.650
     - 0.196

The detailed router left no DRC violations. The worst setup path is DEC to
the DOUT flop, whose 45 ns budget leaves 5 ns to the falling edge.

Simulation accuracy
-------------------

``make spectrum-accuracy`` repeats the 1024-clock record at reltol 5e-6
with steps of at most 0.25 ns. A run at reltol 2e-6 and 0.25 ns on the
single-master circuit at ss gave 61.06 dB against 62.62 dB at the bench's
settings, but both records held metastable captures of the slow latch, in
different clocks, so the difference does not measure the simulator. On the
circuit with C2 = 0.67 pF the tighter run at tt was stopped unfinished after
1 hour 40 minutes.

On the present circuit ``make spectrum CORNER=tt CLOCKS=1024 BIN=3`` and the
same record at reltol 5e-6 with steps of at most 0.25 ns (``make spectrum
... RTOL=5e-6 TMAX=0.25n``, the second half of ``make spectrum-accuracy``)
of 25 December 2026 gave (schematic):

.. list-table::
   :header-rows: 1

   * - Tolerances
     - SNDR (dB)
     - HD2 (dBc)
     - Floor (dBFS a bin)
   * - reltol 1e-5, steps up to 0.5 ns
     - 65.01
     - -68.0
     - -77.1
   * - reltol 5e-6, steps up to 0.25 ns
     - 64.91
     - -67.7
     - -77.0

The two bitstreams are equal for the first 895 analysed clocks and differ
in 38 of the 1024, and the SNDR moves by 0.1 dB, so the simulator's own
accuracy is not what sets the floor at tt. The tighter record took 2 hours
6 minutes on one thread against about 100 minutes. The pair at ss has not been
run.

The finding that motivated
it (two DAC1 edges scattering by 0.11 ns rms at reltol 1e-4 and 2 ns
steps, under 0.01 ns at reltol 1e-5 and 0.5 ns) is the reason for the
bench's own settings.
