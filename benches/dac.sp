STEDRA DAC switches and drivers
.param tedge=1n

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.25
vsum sum 0 0.55

* STIMULUS
* The decision toggles every clock, the worst case for driver power and reference charge.
vd d_src 0 pulse(0 {vdd} 300n {tedge} {tedge} {100n-tedge} 200n)
vdn d_n_src 0 pulse({vdd} 0 300n {tedge} {tedge} {100n-tedge} 200n)
rd d_src d 500
rdn d_n_src d_n 500
ven en_src 0 pulse(0 {dvdd} 100n {tedge} {tedge} 10u 20u)
venn en_n_src 0 pulse({dvdd} 0 100n {tedge} {tedge} 10u 20u)
ren en_src en 500
renn en_n_src en_n 500

* DEVICE UNDER TEST
xdac d d_n en en_n vrefp vrefn o1p o1n o2p o2n avdd 0 dac
xrd1p o1p s1p 0 sky130_fd_pr__res_high_po w=1 l=615
xrd1n o1n s1n 0 sky130_fd_pr__res_high_po w=1 l=615
xrd2p o2p s2p 0 sky130_fd_pr__res_high_po w=0.35 l=2100
xrd2n o2n s2n 0 sky130_fd_pr__res_high_po w=0.35 l=2100
vs1p s1p sum 0
vs1n s1n sum 0
vs2p s2p sum 0
vs2n s2n sum 0

* STATIC COPIES FOR SWITCH RESISTANCE
* One copy holds d low and the other d high, so a single operating point covers all eight switches.
vlow dlow 0 0
vhigh dhigh 0 {vdd}
von enon 0 {dvdd}
vsrefp srefp 0 0.85
vsrefn srefn 0 0.25
xlow dlow dhigh enon 0 srefp srefn l1p l1n l2p l2n avdd 0 dac
xhigh dhigh dlow enon 0 srefp srefn h1p h1n h2p h2n avdd 0 dac
xrl1p l1p sl1p 0 sky130_fd_pr__res_high_po w=1 l=615
xrl1n l1n sl1n 0 sky130_fd_pr__res_high_po w=1 l=615
xrl2p l2p sl2p 0 sky130_fd_pr__res_high_po w=0.35 l=2100
xrl2n l2n sl2n 0 sky130_fd_pr__res_high_po w=0.35 l=2100
xrh1p h1p sh1p 0 sky130_fd_pr__res_high_po w=1 l=615
xrh1n h1n sh1n 0 sky130_fd_pr__res_high_po w=1 l=615
xrh2p h2p sh2p 0 sky130_fd_pr__res_high_po w=0.35 l=2100
xrh2n h2n sh2n 0 sky130_fd_pr__res_high_po w=0.35 l=2100
vl1p sl1p sum 0
vl1n sl1n sum 0
vl2p sl2p sum 0
vl2n sl2n sum 0
vh1p sh1p sum 0
vh1n sh1n sum 0
vh2p sh2p sum 0
vh2n sh2n sum 0

.control
set num_threads=1

* SWITCH RESISTANCE
option reltol=1e-6 vntol=1e-9 abstol=1e-15
op
let r1_pmos_p = abs((v(srefp) - v(l1p)) / i(vl1p))
let r1_nmos_p = abs((v(h1p) - v(srefn)) / i(vh1p))
let r1_pmos_n = abs((v(srefp) - v(h1n)) / i(vh1n))
let r1_nmos_n = abs((v(l1n) - v(srefn)) / i(vl1n))
let r2_pmos_p = abs((v(srefp) - v(l2p)) / i(vl2p))
let r2_nmos_p = abs((v(h2p) - v(srefn)) / i(vh2p))
let r2_pmos_n = abs((v(srefp) - v(h2n)) / i(vh2n))
let r2_nmos_n = abs((v(l2n) - v(srefn)) / i(vl2n))
let ron1_ohm = max(max(r1_pmos_p, r1_nmos_p), max(r1_pmos_n, r1_nmos_n))
let ron2_ohm = max(max(r2_pmos_p, r2_nmos_p), max(r2_pmos_n, r2_nmos_n))
let ron1_pmos_ohm = max(r1_pmos_p, r1_pmos_n)
let ron1_nmos_ohm = max(r1_nmos_p, r1_nmos_n)
echo "ron1_ohm = $&ron1_ohm"
echo "ron1_pmos_ohm = $&ron1_pmos_ohm"
echo "ron1_nmos_ohm = $&ron1_nmos_ohm"
echo "ron2_ohm = $&ron2_ohm"

* SWITCHING
option reltol=1e-4 vntol=1e-7 abstol=1e-13
save avdd d o1p o1n xdac.pgate_p xdac.ngate_p xdac.pgate_n xdac.ngate_n i(vavdd) i(vrefp) i(vrefn) i(vs1p)
tran 20p 1.1u 0 0.5n
let vhalf = v(avdd)[0] / 2
let vtop = v(avdd)[0] - 0.2

* o1p falls to VREFN after d rises at 500 ns and returns after d falls at 600 ns
meas tran t_rise when v(d)=$&vhalf rise=2
meas tran t_fall when v(d)=$&vhalf fall=2
meas tran low_final find v(o1p) at=595n
meas tran high_final find v(o1p) at=695n
let low_band = low_final + 0.6m
let high_band = high_final - 0.6m
meas tran t_low when v(o1p)=$&low_band fall=last from=500n to=595n
meas tran t_high when v(o1p)=$&high_band rise=last from=600n to=695n
let settle_fall_ns = (t_low - t_rise) * 1e9
let settle_rise_ns = (t_high - t_fall) * 1e9
let settle_ns = max(settle_fall_ns, settle_rise_ns)
echo "settle_o1p_fall_ns = $&settle_fall_ns"
echo "settle_o1p_rise_ns = $&settle_rise_ns"
echo "settle_o1p_ns = $&settle_ns"
let level_low = low_final
let level_high = high_final
echo "o1p_low_v = $&level_low"
echo "o1p_high_v = $&level_high"

* break before make
* A switch counts as off once its gate is within 0.3 V of its source reference, which puts both thresholds at 0.55 V.
meas tran tp_off_p when v(xdac.pgate_p)=0.55 rise=1 td=490n
meas tran tn_on_p when v(xdac.ngate_p)=0.55 rise=1 td=490n
meas tran tn_off_p when v(xdac.ngate_p)=0.55 fall=1 td=590n
meas tran tp_on_p when v(xdac.pgate_p)=0.55 fall=1 td=590n
meas tran tn_off_n when v(xdac.ngate_n)=0.55 fall=1 td=490n
meas tran tp_on_n when v(xdac.pgate_n)=0.55 fall=1 td=490n
meas tran tp_off_n when v(xdac.pgate_n)=0.55 rise=1 td=590n
meas tran tn_on_n when v(xdac.ngate_n)=0.55 rise=1 td=590n
let gap_a = tn_on_p - tp_off_p
let gap_b = tp_on_p - tn_off_p
let gap_c = tp_on_n - tn_off_n
let gap_d = tn_on_n - tp_off_n
let gap_ns = min(min(gap_a, gap_b), min(gap_c, gap_d)) * 1e9
echo "nonoverlap_ns = $&gap_ns"

* reference and supply currents while toggling
meas tran irefp avg i(vrefp) from=300n to=1.1u
meas tran irefn avg i(vrefn) from=300n to=1.1u
meas tran iavdd avg i(vavdd) from=300n to=1.1u
meas tran irefp_off avg i(vrefp) from=50n to=95n
meas tran irefn_off avg i(vrefn) from=50n to=95n
let irefp_ua = -irefp * 1e6
let irefn_ua = irefn * 1e6
let iavdd_ua = -iavdd * 1e6
let irefp_off_na = -irefp_off * 1e9
let irefn_off_na = irefn_off * 1e9
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
echo "iavdd_dac_ua = $&iavdd_ua"
echo "irefp_off_na = $&irefp_off_na"
echo "irefn_off_na = $&irefn_off_na"
.endc
.end
