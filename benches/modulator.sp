* STEDRA modulator from PD release, +0.5 FS DC input
.include benches/fixtures.spice
.include circuits/integrator.spice
.include circuits/stedra.spice
.include build/sequencer/sequencer.spice
.include benches/modulator_circuit.spice

.control
set num_threads=1
* The sequencer's flip-flops see 1 ns clock edges, and at the default reltol a
* flip-flop can resolve its slow edge wrongly at ff (count 10 went to 15).
option reltol=1e-4
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(ready) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm)
+ v(avdd) v(vrefp) v(vrefn) v(ibias) i(vavdd) i(vvrefp) i(vvrefn) i(vvcm) i(vmibias)
tran 1n 21.8u 0 2n
let pmacro = v(avdd)*(-i(vavdd)) + v(vrefp)*(-i(vvrefp)) + v(vrefn)*(-i(vvrefn)) + v(vcm)*(-i(vvcm)) + v(ibias)*i(vmibias)
wrdata modulator.txt v(clk) v(dout) v(ready) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(vcm) pmacro
.endc
.end
