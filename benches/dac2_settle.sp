* STEDRA DAC2 current through the Rd2 T network after a decision edge
.param tedge=0.5n
.include circuits/integrator.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.25
vsum sum 0 0.55

* STIMULUS
* The decision toggles at 1 us and again at 3 us. At ss it reaches the DAC up to 40 ns after CLK,
* so the next sample comes 60 ns after the edge.
vd d 0 pwl(0 0 1u 0 {1u+tedge} {vdd} 3u {vdd} {3u+tedge} 0)
vdn d_n 0 pwl(0 {vdd} 1u {vdd} {1u+tedge} 0 3u 0 {3u+tedge} {vdd})
ven en 0 {vdd}
venn en_n 0 0

* DEVICE UNDER TEST
xdac d d_n en en_n vrefp vrefn o1p o1n o2p o2n avdd 0 dac
xrd1p o1p s1p 0 sky130_fd_pr__res_high_po w=0.35 l=200.05
xrd1n o1n s1n 0 sky130_fd_pr__res_high_po w=0.35 l=200.05
vs1p s1p sum 0
vs1n s1n sum 0
xrd2 o2p o2n s2p s2n 0 dac2_network
vs2p s2p sum 0
vs2n s2n sum 0

.control
set num_threads=1
option reltol=1e-5
tran 0.1n 5u 0 0.5n
let idiff = i(vs2p) - i(vs2n)
meas tran i_before find idiff at=0.99u
meas tran i_rise_next find idiff at=1.06u
meas tran i_rise_final find idiff at=2.99u
meas tran i_fall_next find idiff at=3.06u
meas tran i_fall_final find idiff at=4.99u
let share_rise = (i_rise_next - i_before) / (i_rise_final - i_before)
let share_fall = (i_fall_next - i_rise_final) / (i_fall_final - i_rise_final)
let dac2_next_share_pct = min(share_rise, share_fall) * 100
let dac2_step_ua = abs(i_rise_final - i_before) * 1e6
echo "dac2_next_share_pct = $&dac2_next_share_pct"
echo "dac2_step_ua = $&dac2_step_ua"
.endc
.end
