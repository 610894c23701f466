# STEDRA

STEDRA is a power-gated, second-order continuous-time delta-sigma modulator macro on SKY130. It digitizes supply droop and load-line error for the power manager of an AI accelerator, at a 10 MHz clock from a 1.1 V analog rail, with a 78.125 kHz signal band (OSR 64). Both integrators are active-RC integrators around one OTA cell, a fully differential pair of dynamic-threshold (DTMOS) inverters whose local rails are set by a constant-voltage-bias (CVB) clamp. A 1-bit StrongARM quantizer with a retiming flip-flop drives two resistive NRZ feedback DACs, and a small SystemVerilog sequencer on the 1.8 V rail powers the macro up in order and retimes the bitstream.

```
            R1                      R2
 INP/INN ──/\/\──┬──[OTA1]──┬────/\/\──┬──[OTA2]──┬──► StrongARM ─► SR latch ─► retiming ─┬─► level up ─► sequencer ─► DOUT
                 └───||─────┘          └───||─────┘    (CLK AND CMP_EN)         flip-flop  │   (DVDD)       (DVDD)      READY
                     C1   ▲                C2  ▲                                           │
                          │ Rd1                │ Rd2                                       │
                          └────── DAC1 ◄───────┴────── DAC2 ◄──── drivers ◄────────────────┘
                                (VREFP, VREFN)

 IBIAS ─► CVB bias ─► VBP, VBN (clamp gates) ─► both OTAs        PD ─► sequencer ─► BIAS_EN, CM_EN, INT_RUN, CMP_EN
```

## Operating conditions

The results below hold under these conditions, which the macro's benches apply.

| Condition | Value |
|---|---|
| AVDD | 1.045 to 1.155 V, 1.1 V typical |
| DVDD | 1.60 to 1.95 V, 1.8 V typical |
| Temperature | 0 to 70 C |
| CLK | 10 MHz, 50 % duty, on DVDD |
| VREFP, VREFN | 0.85 V and 0.25 V, so full scale is ±0.6 V differential |
| VCM | 0.55 V |
| IBIAS | 2 uA into the pin, from a source that tolerates the pin being cut in power-down |
| Input common mode | within 25 mV of VCM |
| PD | high while AVDD and DVDD come up. READY and the wake-up time count from PD's falling edge |

The benches hold the references and VCM fixed over AVDD, drive VREFP and VREFN through 20 Ohm and VCM through 1 kOhm, and source IBIAS from a PMOS mirror on a 1.8 V rail. A -6 dBFS sine is 0.3 V peak differential, and a narrower reference span lowers the SNR with the full scale. Further from VCM the wake-up row can be missed at ss. With the input 75 mV below VCM the wake-up takes 2.50 us, and 50 mV above VCM integrator 1's output common mode settles 10.3 mV low (`make incm-sweep`, extracted core). The sequencer has no power-on reset and PD clears its flip-flops asynchronously, so with PD low while the supplies come up, READY can rise before the bias has settled.

## Results

Every figure below comes from the `signoff run signoff/stedra.toml` that CI made on a clean clone on 26 December 2026 for the present circuit, which ends SIGNOFF PASS: every row of the specification holds at every corner, and only the two stretch rows are missed. Both integrators run the extracted OTA core (Magic, capacitance only, with the well junctions of ota_wells), and the other blocks run as schematics (transistor level, kit models, junction areas and estimated wire loads), so every analog row below comes from the extracted core. signoff's table calls the analog rows met on the schematic, because the macro as a whole is not drawn. The logic rows come from the sequencer's RTL in Icarus and from the sequencer routed by the kit's stock OpenROAD flow, timed with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty. Each row gives the worst value over the corners it names (tt is 1.1 V and 27 C, ss is 1.045 V and 0 C with high R and C, ff is 1.155 V and 70 C with low R and C) and where it occurred. Stretch rows that are missed, and runs outside CI that are not on record yet (the 4096-clock transistor spectra), stand in [signoff/pending](signoff/pending).

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| SNDR, -6 dBFS sine in 78.125 kHz, with the noise estimate | at least 66 dB | 69.18 | ss | model |
| Conversion of +0.5 FS, sinc2 | 0.49 to 0.51 FS | 0.4928 | ff | modulator |
| Active power | at most 120 uW | 67.2 | tt | modulator |
| Model against transistors at +0.5 FS, sinc2 | at most 0.01 FS | 0.0034 | ff | agreement |
| The same over three mismatch samples | at most 0.01 FS | 0.0020 | tt sample 2 | agreement |
| OTA unity-gain bandwidth, 2 pF | at least 12 MHz | 14.9 | ss | ota |
| OTA DC gain | at least 34 dB | 34.97 | ff | ota |
| DTMOS forward bias | at most 0.45 V | 0.420 | ss | ota |
| Integrator 1 phase margin, DM / CM | at least 60 deg | 71.3 / 87.7 | tt / ff | stability |
| Integrator 2 phase margin, DM / CM | at least 60 deg | 82.9 / 71.5 | tt / ff | stability |
| Wake-up, CM within 10 mV and READY | at most 2 us | 1.57 | ss | wakeup |
| Wake-up, input CM at VCM -/+ 25 mV | at most 2 us | 1.57 | ss | wakeup_incm |
| Wake-up over five mismatch samples | at most 2 us | 1.90 | tt sample 1 | wakeup |
| AVDD current in power-down | at most 200 nA | 6.6 | ff | powerdown |
| Sequencer bench, outputs that differ from the reference model | none | 0 | RTL | sequencer |
| Reset test, unknown outputs | none | 0 | RTL | sequencer |
| Routed sequencer, DRC violations | none | 0 | routed layout | flow |
| Sequencer setup slack, 5 % derate | at least 0 ns | 3.972 / 4.699 | slow / fast | flow |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.650 / 0.196 | slow / fast | flow |
| DAC edge spread, 1 mV against 100 mV | at most 50 ps | 4.8 | ff | comparator |
| DAC edge spread over ten mismatch samples | at most 50 ps | 5.4 | tt sample 3 | comparator |
| Strobe after the slowest 1 mV decision | at least 2 ns | 3.2 | ff | comparator |
| Strobe margin over ten mismatch samples | at least 2 ns | 3.8 | tt sample 8 | comparator |
| DEC ahead of the CLK falling edge | at least 5 ns | 25.7 | ss | comparator |
| DAC halves' edge asymmetry | at most 0.2 ns | 0.078 | ss | comparator |
| DAC2 current 60 ns after an edge | at least 99 % | 100 | tt | dac2_settle |

The OTA rows also hold over ten mismatch samples at tt (gain from 37.4 dB, UGBW from 20.3 MHz, forward bias up to 0.357 V). The SNDR row is judged on the loop model, whose parameters come from block benches of the same corner (below); the 72 dB stretch row is missed at every corner (70.76, 69.18 and 71.14 dB at tt, ss and ff). The last seven rows are the project's own. The planted fault of a CMFB sense wired for positive feedback, drawn into the core and its schematic, is caught by the CM phase-margin row (-116.1 to -142.6 degrees). The planted fault of a sequencer that raises INT_RUN before CM_EN is caught by the sequencer bench (720 failures), and the planted fault of C1 drawn at a tenth of its area by the SNDR row (the model reads integrator 1's gain at 6.7 to 7.0 times the ideal and gives 28.9 to 32.2 dB).

### Loop model and transistor spectrum

The SNDR rows are judged on the loop model (stedra/model.py), a state-space simulation of both integrators, the direct path Rz with Cz and the resonator, advanced exactly over each clock in segments split at each DAC node's own edge. The `model` bench (benches/model_run.py) runs three block decks at its corner through signoff's header and cells and takes every parameter from them: the RC product, each integrator's gain and integrator 2's lag in place, the resonator's gain, each OTA's gain in place and offset (transfer bench), each DAC node's levels and its rise and fall after the comparator's clock and the comparator's trip (comparator bench), and the OTA's output range (OTA range deck), at which the model clips. The noise estimate is the input-referred noise of both integrators and the resonator from `.noise` (thermal and flicker, 40 uV rms in band at tt), injected as a seeded sequence. With it the model gives 70.76, 69.18 and 71.14 dB at tt, ss and ff, and 72.82, 71.20 and 73.34 dB without it (model, -6 dBFS sine at 30.4 kHz over 65536 clocks). At the crossings of passives against transistors, which the specification's corners do not hold, it gives 64.10 dB with ss devices and low R and C and 66.42 dB with ff devices and high R and C (`make model-crossings`), a row of the pending list. The `agreement` bench runs the transistor modulator and the model at +0.5 FS, with every figure that depends on the mismatch sample taken from the transistor run itself, and the two sinc2 readings agree within 0.0034 FS at every corner and 0.0020 FS in three mismatch samples.

The 4096-clock transistor spectrum on the drawn core with the stand-in sequencer (`make spectrum-fast CLOCKS=4096 BIN=7`, about four hours a corner) gives 70.50 dB at ff, 1.2 dB below the model's 71.67 dB over the same clocks; the tt and ss records were still running when this was written, so they and their comparison stand in the pending list. The same record with ss devices and low R and C gave 63.20 dB, 0.3 dB above the model's 62.91 dB over the same clocks. The only transistor record on file for the drawn core is the 1024-clock stand-in record at tt, 73.6 dB, inside the 67.9 to 77.6 dB that the model gives over 20 records of that length. A short pair of records at tt shows that the stand-in, whose enables switch where the cells' do, changes nothing but the run time: DAC edges within 4 ps and integrator outputs within 0.21 mV until the records' decisions part (`make standin-check`).

`make spectrum CORNER=tt` runs the transistor macro with a -6 dBFS sine and prints its SNDR, in-band harmonics and noise floor (4096 clocks, five to six hours on one ngspice thread; `CLOCKS=1024 BIN=3` is the short record), `make spectrum-fast` runs the same record with a stand-in for the sequencer's standard cells (about four and a half hours for 4096 clocks), `make model-record` prints the model's figure for the same record, `make standin-check` compares a short record with the cells and with the stand-in, and `make spectrum-accuracy` repeats the short record at tighter tolerances. `make crossings`, `make model-crossings` and `make spectrum-crossings` run the block benches, the model and the stand-in record at the supply and passive crossings. Their figures are in doc/verification.rst.

### OTA core layout

![OTA core layout](doc/ota_layout.png)

The OTA core is drawn: 127.3 um by 111.1 um, 14147 um2 (`signoff run signoff/ota.toml`, drawn layout). `make layout` writes its GDS from the Magic script in layout/, and `make layout-png` makes the picture above from it. The NMOS and PMOS DTMOS pairs are each split into two units a device in A B B A rows with dummies, each device's units in one well. The outer well is INP's in the NMOS pair and INN's in the PMOS pair, so the inputs carry about the same well capacitance (206 and 210 fF extracted). The CMFB row runs along the bottom with the CM integrator's pair in a common-centroid row of its own, and the passives stand east of the pairs. Every port is a met3 pin on the west edge. The OTA configuration signs off with zero DRC errors (KLayout and Magic), an LVS match, the merged-p-well fault caught, and a unity-gain bandwidth of 23.8, 14.9 and 23.2 MHz at tt, ss and ff on the extracted core alone with 2 pF on each output. The extraction is C only, and the well junctions that it leaves out are added by the ota_wells subcircuit beside each OTA.

## Set-up

The tools are ngspice, Yosys, Magic, KLayout, Icarus Verilog, OpenROAD with its stock flow in $FLOW_HOME, Python 3 with NumPy, SciPy and pytest, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off.

Run the transistor modulator at tt and print its reading:

    make modulator-tt

Pass the tests:

    make test

Route the sequencer with the stock OpenROAD flow and print its DRC violations and slacks (about a minute, in build/flow):

    make flow

`.ci/run` builds everything from source, runs the tests, runs `signoff run` on each configuration in signoff/ and prints the pending list.

## Layout of the repository

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block: ota, ota_wells (the drawn core's well junctions), cvb_bias, integrator (with the Rd2 and resonator networks and the loop filter that joins both integrators), dac, comparator, level_up and the top stedra |
| rtl/sequencer.sv | power-up sequencer and DOUT retiming |
| flow/ | the sequencer's settings and SDC for the stock OpenROAD flow |
| layout/ | Magic script of the OTA core: shared drawing procedures, one part a file and the top |
| scripts/ | Yosys synthesis of the sequencer to sky130_fd_sc_hd, the netlist writer for ngspice, the flow script and its timing script, the crossing runner, the stand-in check and the layout picture |
| benches/ | ngspice decks and their Python posts, and the sequencer's Icarus testbenches and their runner |
| stedra/ | measurement code (sinc2 estimate, power, wake-up time, loop gain, spectrum, integrator transfers and noise, the model's parameters from a transistor run, the flow's report reader), the block decks that the model and agreement benches run, and the CT loop model |
| signoff/ | the sign-off configurations of the macro and the OTA core, the locked limits and the pending list |
| doc/ | design review table, design failures and the verification runs outside CI |
