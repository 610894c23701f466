* STEDRA integrator transfers in place, against the ideal integrators
* Both integrators run with their loops closed, as in the macro. A differential AC source at
* DAC2's nodes, then one at DAC1's, gives x1 and x2 for two drives, which separates each
* integrator's own transfer from the resonator's and the first integrator's. The post divides
* them by the ideal active-RC transfers at this corner's RC product, which the test resistor
* and capacitor below measure.
.include benches/fixtures.spice
.include circuits/integrator.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrail rail 0 1.8
xibias ibias rail 0 bench_ibias
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k
von on 0 {dvdd}
voff off 0 0

* BIAS AND LOOP FILTER, RUNNING
xbias ibias vbp vbn nref vcm on off avdd 0 cvb_bias
xloop inp inn x1p x1n x2p x2n d1p d1n d2p d2n vbp vbn nref vcm off off avdd 0 loop_filter

* COMPARATOR AS THE SECOND INTEGRATOR'S LOAD, HELD IN RESET
xcmp x2p x2n off off d d_n avdd 0 comparator

* INPUT AND DAC NODES AT MID-SCALE, WITH THE AC DRIVES
* The DAC nodes see the switch resistance of each DAC. Each drive is 1 V differential, and vin
* is the input that the noise analysis refers to.
vmid mid 0 0.55
vin inp_drive mid dc 0 ac 0
xsrcp inp inp_drive bench_source
xsrcn inn mid bench_source
vd1p mid d1pa dc 0 ac 0
vd1n mid d1na dc 0 ac 0 180
rd1p d1pa d1p 100
rd1n d1na d1n 100
vd2p mid d2pa dc 0 ac 0.5
vd2n mid d2na dc 0 ac 0.5 180
rd2p d2pa d2p 1k
rd2n d2na d2n 1k

* DC PATHS
* The integrators have no DC feedback of their own; the inductors give them one at DC only, so
* the operating point is the converting one and the AC transfers are the integrators'. At DC
* they join each output to its summing node as the reset switches do, so the operating point
* also shows each OTA's offset as the integrators hold it in reset.
ldc1p x1n xloop.s1p 1meg
ldc1n x1p xloop.s1n 1meg
ldc2p x2n xloop.s2p 1meg
ldc2n x2p xloop.s2n 1meg

* RC PRODUCT AT THIS CORNER
* A 200 kohm input resistor and a 6.3 pF integrating capacitor as drawn in integrator 1.
vrt rta 0 dc 0 ac 1
xrt rta 0 0 sky130_fd_pr__res_high_po w=0.35 l=200.05
vct cta 0 dc 0 ac 1
xct cta 0 sky130_fd_pr__cap_mim_m3_1 w=56.1 l=56.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OFFSETS IN RESET
op
let int1_summing_mv = (v(xloop.s1p) - v(xloop.s1n)) * 1e3
let int1_output_mv = (v(x1p) - v(x1n)) * 1e3
let int2_summing_mv = (v(xloop.s2p) - v(xloop.s2n)) * 1e3
let int2_output_mv = (v(x2p) - v(x2n)) * 1e3
echo "int1_summing_mv = $&int1_summing_mv"
echo "int1_output_mv = $&int1_output_mv"
echo "int2_summing_mv = $&int2_summing_mv"
echo "int2_output_mv = $&int2_output_mv"

* TRANSFERS
ac dec 20 10k 20meg
wrdata transfer_dac2.txt v(x1p) v(x1n) v(x2p) v(x2n) v(xloop.s1p) v(xloop.s1n) v(xloop.s2p) v(xloop.s2n)
+ i(vrt) i(vct)
alter @vd2p[acmag]=0
alter @vd2n[acmag]=0
alter @vd1p[acmag]=0.5
alter @vd1n[acmag]=0.5
ac dec 20 10k 20meg
wrdata transfer_dac1.txt v(x1p) v(x1n) v(x2p) v(x2n) v(xloop.s1p) v(xloop.s1n) v(xloop.s2p) v(xloop.s2n)

* INPUT-REFERRED NOISE
* Referred from the comparator's input, so that integrator 2's own noise counts as the loop
* weighs it. KLU is not used here, since it breaks .noise.
alter @vd1p[acmag]=0
alter @vd1n[acmag]=0
alter @vin[acmag]=1
noise v(x2p,x2n) vin dec 20 100 100k 1
setplot previous
wrdata transfer_noise.txt inoise_spectrum
.endc
.end
