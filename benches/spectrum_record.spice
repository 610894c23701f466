* Record, sources and control of the spectrum benches, after each deck's sequencer
* RECORD
* The record is set on the command line: clocks, the signal's bin in it, the clocks left for
* settling after INT_RUN, and the transient's reltol and largest step.
.param fin={bin * 10e6 / clocks}
.csparam clocks={clocks}
.csparam bin={bin}
.csparam settle={settle}
.csparam rtol={rtol}
.csparam tmax={tmax}
* detail=1 also writes the enables and DAC nodes, for the stand-in check
.param detail=0
.csparam detail={detail}
.csparam tstop={2.4u + (settle + clocks + 2) * 100n}

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrail rail 0 1.8
xbias ibias_src rail 0 bench_ibias
vmibias ibias_src ibias 0
vvrefp vrefp_src 0 0.85
vvrefn vrefn_src 0 0.25
vvcm vcm_src 0 0.55
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rvcm vcm_src vcm 1k

* INPUT
* Full scale is 0.6 V differential, so -6 dBFS is 0.15 V peak on each side.
vinp inp_level 0 sin(0.55 0.15 {fin})
vinn inn_level 0 sin(0.55 -0.15 {fin})
xsrcp inp inp_level bench_source
xsrcn inn inn_level bench_source

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {dvdd} 333n {dvdd} 334n 0)
rpd pd_src pd 50

* MACRO
xdut inp inn vrefp vrefn vcm ibias clk pd dout ready avdd dvdd 0 stedra
cdout dout 0 20f
cready ready 0 20f

.control
set num_threads=1
* The DAC edges must be resolved to well under 0.1 ns, or their scatter from clock to clock
* becomes in-band noise, so the step is capped and reltol is tighter than in the other benches.
option reltol=$&rtol
option klu
set wr_singlescale
set wr_vecnames
save v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
if $&detail > 0
  save v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
  + v(xdut.bias_en) v(xdut.cm_en) v(xdut.cmp_en) v(ready) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n)
  + v(xdut.bias_en_n) v(xdut.cm_en_n) v(xdut.int_run_n) v(xdut.cmp_en_n)
end
* The detailed record keeps every time point, so that the enables' edges are resolved; the
* spectrum alone is written on the 1 ns grid.
if $&detail = 0
  option interp
end
tran 1n $&tstop 0 $&tmax
wrdata spectrum.txt v(clk) v(dout) v(xdut.int_run) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
if $&detail > 0
  wrdata detail.txt v(clk) v(xdut.bias_en) v(xdut.cm_en) v(xdut.int_run) v(xdut.cmp_en) v(ready)
  + v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
  + v(xdut.bias_en_n) v(xdut.cm_en_n) v(xdut.int_run_n) v(xdut.cmp_en_n)
end
.endc
