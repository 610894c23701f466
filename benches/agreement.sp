* STEDRA modulator for the agreement bench, offsets in reset and then +0.5 FS DC from PD release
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

* OFFSETS IN RESET
* The same run first holds the input at zero up to just before INT_RUN, so that the integrators
* in reset show their OTAs' offsets, which a separate deck would draw from other devices. With
* the +0.5 FS input the reset switches would also carry the input current, and the OTA would
* hold I/gm at its input.
alter vinp dc = 0.55
alter vinn dc = 0.55
save v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.xloop.s1p) v(xdut.xloop.s1n)
+ v(xdut.xloop.s2p) v(xdut.xloop.s2n)
tran 1n 1.45u 0 2n
let s1 = v(xdut.xloop.s1p) - v(xdut.xloop.s1n)
let x1 = v(xdut.x1p) - v(xdut.x1n)
let s2 = v(xdut.xloop.s2p) - v(xdut.xloop.s2n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran s1_avg avg s1 from=1.35u to=1.45u
meas tran x1_avg avg x1 from=1.35u to=1.45u
meas tran s2_avg avg s2 from=1.35u to=1.45u
meas tran x2_avg avg x2 from=1.35u to=1.45u
let int1_summing_mv = s1_avg * 1e3
let int1_output_mv = x1_avg * 1e3
let int2_summing_mv = s2_avg * 1e3
let int2_output_mv = x2_avg * 1e3
echo "int1_summing_mv = $&int1_summing_mv"
echo "int1_output_mv = $&int1_output_mv"
echo "int2_summing_mv = $&int2_summing_mv"
echo "int2_output_mv = $&int2_output_mv"
destroy all

* CONVERSION, AS IN THE MODULATOR BENCH
alter vinp dc = 0.70
alter vinn dc = 0.40
save v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.xcmp.clock)
tran 1n 21.8u 0 2n
wrdata modulator.txt v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.xcmp.clock)
.endc
.end
