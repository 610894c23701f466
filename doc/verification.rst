Verification outside CI
=======================

These notes keep the runs that CI does not make, because they take too long
or need a case that signoff's corners do not hold. Each figure names the run
that made it and says whether it comes from the model or the schematic.

Ideal loop
----------

The ideal continuous-time loop (``stedra/model.py``) advances both
integrators, the direct path Rz with Cz and the resonator exactly over each
clock, in segments split at the DAC edges. It takes each case's RC product
against tt and its DAC delay, the mean of DAC1's four mid-scale crossings
after CLK from the comparator bench. The crossings' RC products come from a
200 kOhm res_high_po and a 56.1 um MIM square simulated with the crossing
runner's model files (below), and their delays from the comparator bench run
at those crossings.

We chose r = 1.8, tau_z = 0.21, Cz = 0.1 pF and g = 1.0e-3 with
``make loop-sweep``, which ran 256 designs (r 1.5 to 2.2, tau_z 0.15 to
0.29, g 0.9e-3 to 1.6e-3) at every case below and on a grid of five RC
products and six delays, at two tones, and kept the design with the best
worst case among those whose corners hold 70 dB. At tt this is Rd2 =
2.10 MOhm, Rz = 31.3 kOhm and Rg = 15.9 MOhm. The delays are those of the
strobe that follows the transistors (comparator bench and
``scripts/crossing.py comparator``, schematic), so each crossing carries
its transistor corner's delay. ``make loop-sqnr`` gives, for a 0.5 FS sine
over 65536 clocks (model):

.. list-table::
   :header-rows: 1

   * - Case
     - RC product
     - DAC delay (ns)
     - SQNR, 30.4 kHz (dB)
     - SQNR, 24.9 kHz (dB)
     - x1 / y2 peak (V a side)
   * - tt
     - 1.000
     - 12.0
     - 72.65
     - 71.54
     - 0.055 / 0.051
   * - ss
     - 1.216
     - 26.0
     - 71.46
     - 70.73
     - 0.048 / 0.040
   * - ff
     - 0.801
     - 7.25
     - 74.40
     - 73.25
     - 0.068 / 0.066
   * - ss devices, low R and C
     - 0.722
     - 26.0
     - 68.38
     - 67.77
     - 0.102 / 0.158
   * - ff devices, high R and C
     - 1.350
     - 7.25
     - 67.51
     - 67.22
     - 0.044 / 0.038
   * - ff at 1.045 V
     - 0.801
     - 9.4
     - 75.37
     - 73.78
     - 0.070 / 0.067

Every corner holds 70 dB, but the two crossings of passives against
transistors fall 2.2 and 2.8 dB short. Four attempts are recorded:

- The plan's values (r = 1.6, tau_z = 0.3, g = 1.6e-3) with the first
  cut's delays (20, 40 and 12.5 ns) gave 61.5 dB with ss devices and low R
  and C, where y2 swung 0.25 V a side.
- A sweep of r, tau_z and g over those delays gave at best 66.6 dB at the
  crossings, with r = 2.0, tau_z = 0.25 and g = 1.0e-3.
- With the symmetric DAC's shorter delays and the delays that the RC strobe
  then gave at the crossings (22.4 and 13.2 ns), the best worst case was
  69.46 dB with the present design.
- With the strobe that follows the transistors the slow devices keep 26 ns
  when R and C are low, and the fast ones keep 7.25 ns when R and C are
  high, which widens the span. The sweep's best design (r = 2.0,
  tau_z = 0.17, g = 1.2e-3) holds 67.56 dB at its worst crossing against
  67.22 dB for the present one, too little to move three resistors for.

The limit comes from the loop itself. A 1-bit loop is blind to the scale of
its filter, so what sets its noise transfer function is r times the RC
product, tau_z times the RC product and the delay over the period. The RC
product spans 0.72 to 1.35 across the crossings, a factor of 1.87 in the
effective r, and the slow transistors, which bring the longest delay, meet
the smallest RC product. A second-order 1-bit loop at OSR 64 peaks near
74 dB, so no single set of r, tau_z and g keeps 70 dB over that span. The
corners, which the specification's rows name, hold with 0.7 dB or more.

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

The run of 25 December 2026 (schematic) gave the figures below. It was made
before the CM integrator's preset and IBIAS tail and before the single
retiming master, so every figure in it is of that earlier circuit and the
crossings still have to be run again on the final one. Of the two the
retiming change removes a failure that these runs may also have held, and
the CM change moved integrator 2's CM phase margin with ff devices and high
R and C from 53.3 to 57.2 degrees (``python3 scripts/crossing.py stability
ff_high_rc``, schematic). The CM integrator with quarter-current outputs,
which halved its offset, raised it to 64.0 degrees (the same command).

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ff at 1.045 V
     - ss devices, low R and C
     - ff devices, high R and C
   * - ota: UGBW (MHz), gain (dB), forward bias (V)
     - 27.5, 35.1, 0.305
     - 18.1, 36.7, 0.425
     - 26.8, 35.4, 0.306
   * - stability: integrator 1 PM, DM / CM (deg)
     - 82.7 / 105.3
     - 84.8 / 118.1
     - 82.2 / 81.4
   * - stability: integrator 2 PM, DM / CM (deg)
     - 93.9 / 64.1
     - 97.8 / 124.2
     - 87.0 / **53.3**
   * - comparator: DAC1 mean delay (ns), strobe margin (ns)
     - 10.5, 5.1
     - 22.4, **no valid 1 mV decision**
     - 13.2, 9.1
   * - wakeup (us)
     - 1.57
     - **5.50**
     - **2.15**
   * - modulator: +0.5 FS reading (FS), power (uW)
     - 0.4948, 51.7
     - **0.4005**, 36.9
     - 0.4957, 58.6

Four figures miss, and they stand in the pending list:

- With ss devices and low R and C the retiming strobe, an RC delay that
  follows the passives, comes 16.5 ns after the clock, while the 1 mV
  decision of the slow transistors takes 13.8 ns. The flip-flop's setup time
  is not met, the 1 mV cycles are retimed a clock late, and the modulator
  falls into a 12-clock limit cycle that reads 0.400 FS.
- At the same crossing the output common mode settles in 5.5 us, for the
  reason in the failure notes (slow common-mode settling at ss).
- With ff devices and high R and C integrator 2's CM phase margin is 53.3
  degrees, because the CM integrator's gain is highest with ff devices, and
  its common mode then rings for 2.15 us.

Transistor spectrum
-------------------

``make spectrum`` runs the transistor macro (schematic, with the sequencer's
standard cells) from the PD falling edge with a -6 dBFS sine, drops 128
clocks after INT_RUN and analyses the next CLOCKS decisions of DOUT with a
Hann window, the signal in its bin and the two beside it, and in-band bins
up to 78.125 kHz. The transient runs at reltol 1e-5 with steps of at most
0.5 ns, so that the DAC edges are resolved well under 0.1 ns, and uses KLU,
which took 168 s against 249 s with the default solver on a 4.2 us test
run. A 1024-clock record takes about 80 minutes on one ngspice thread, so
the 4096-clock record takes about five hours a corner, and it has not been
run yet. With 1024 clocks and the signal in bin 3 (29.3 kHz) only bins 5
to 8 hold noise, so these SNDR figures are diagnostic. The ideal loop gives
72.2 dB at tt and 71.6 dB at ss with that same record (model).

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

The first two rows used r = 2.0, tau_z = 0.25, the first CMFB and the
first DAC drivers, whose halves switched with unequal rise-to-fall
differences. The later rows have the final coefficients and CM integrators. The twin
retiming flip-flops made the halves symmetric and lifted tt to 69.0 dB, but
at ss a late decision could be captured differently by the two flip-flops,
six times in 978 clocks, which put HD2 at -34.7 dBc (failure notes). The
runs are ``make spectrum CLOCKS=1024 BIN=3 CORNER=tt`` and ``CORNER=ss`` of
25 December 2026 on the circuits of each row.

Simulation accuracy
-------------------

``make spectrum-accuracy`` repeats the 1024-clock record at reltol 1e-6 with
steps of at most 0.25 ns. Started on the twin-flip-flop circuit at tt, it
had not finished after 2 hours 20 minutes and was stopped, so the check
that the simulator does not set the floor is still open. The finding that
motivated it (two DAC1 edges scattering by 0.11 ns rms at reltol 1e-4 and
2 ns steps, under 0.01 ns at reltol 1e-5 and 0.5 ns) is the reason for the
bench's own settings.
