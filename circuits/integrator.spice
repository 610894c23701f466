.subckt integrator inp inn sp sn gp gn outp outn cms cmg dacp dacn vbp vbn nref vcm cm_en_n int_run_n avdd vss
+ rin_l=200.05 rdac_l=200.05 cint_w=56.1 rnull_l=4
* Non-inverting differentially: sp drives outn and sn drives outp.
* The summing nodes (sp, sn) and the OTA inputs (gp, gn) are separate ports, and so are the
* CMFB average (cms) and sense gate (cmg), so that the stability bench can break both loops.
* The top level joins each pair.
* Resistor lengths are for w=0.35 res_high_po (995 ohm/um plus 0.96 kohm of heads at tt).

* OTA
xota gp gn outp outn cms cmg vbp vbn nref vcm cm_en_n avdd vss ota
xwells gp gn avdd vss ota_wells

* INPUT RESISTORS
xrinp inp sp vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}
xrinn inn sn vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}

* DAC RESISTORS
xrdacp dacp sp vss sky130_fd_pr__res_high_po w=0.35 l={rdac_l}
xrdacn dacn sn vss sky130_fd_pr__res_high_po w=0.35 l={rdac_l}

* INTEGRATING CAPACITORS
* Bottom plate (c1) on the OTA output, which is the low-impedance node.
* C1 passes a DAC step straight to the output before the OTA answers, a zero at gm/C1 (about
* 5 MHz at ss) in the right half-plane that moved x1 the wrong way for 20 ns after each edge.
* A resistor of about 1/gm in series cancels it.
xrnullp sp c1p vss sky130_fd_pr__res_high_po w=0.35 l={rnull_l} $ 4.9 kohm, 1/gm of the OTA at ss
xrnulln sn c1n vss sky130_fd_pr__res_high_po w=0.35 l={rnull_l} $ matched to xrnullp
xcp c1p outn sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w}
xcn c1n outp sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w}

* RESET SWITCHES
* Sized at ss, where DVDD = 1.6 V leaves about 0.3 V over the body-biased threshold.
xswp sp int_run_n outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn sn int_run_n outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
cwsp sp vss 15f
cwsn sn vss 15f
cwop outp vss 20f
cwon outn vss 20f
.ends integrator

.subckt integrator2 inp inn sp sn gp gn outp outn cms cmg dacp dacn vbp vbn nref vcm cm_en_n int_run_n avdd vss
+ rin_l=300.58 arm_l=149.79 mid_l=22.55 rz_l=25.29 cz_w=9.9 cint_w=25.88
* The second integrator, with Rd2 as a T network and the direct path Rz in series with C2.
* Resistor lengths are for w=0.35 res_high_po, as above.

* OTA
xota gp gn outp outn cms cmg vbp vbn nref vcm cm_en_n avdd vss ota
xwells gp gn avdd vss ota_wells

* INPUT RESISTORS
xrinp inp sp vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}
xrinn inn sn vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}

* DAC T NETWORK
xrd2 dacp dacn sp sn vss dac2_network arm_l={arm_l} mid_l={mid_l}

* INTEGRATING CAPACITORS AND DIRECT PATH
* Rz sits on the summing-node side so that the MIM bottom plate stays on the OTA output.
* Cz across Rz keeps OTA2's feedback capacitive above 1/(2 pi Rz C2), for phase margin.
* The OTA's inputs load the summing node with about 3.8 pF, so OTA2's loop crosses unity at only
* 7 to 11 MHz and its output lags the ideal integrator's by 14 to 21 ns (transfer bench). A larger
* C2 with a smaller Rz shortens that lag; the loop model carries what is left.
xrzp sp zp vss sky130_fd_pr__res_high_po w=0.35 l={rz_l} $ 26.1 kohm, tau_z 0.35 of the period with C2
xrzn sn zn vss sky130_fd_pr__res_high_po w=0.35 l={rz_l} $ matched to xrzp
xczp sp zp sky130_fd_pr__cap_mim_m3_1 w={cz_w} l={cz_w} $ 0.2 pF, Rz Cz 5 ns
xczn sn zn sky130_fd_pr__cap_mim_m3_1 w={cz_w} l={cz_w} $ matched to xczp
xcp zp outn sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w} $ 1.34 pF, twice the swing's need against OTA2's input load
xcn zn outp sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w} $ matched to xcp

* RESET SWITCHES
* Across C2 and Rz together, sized as in the first integrator.
xswp sp int_run_n outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn sn int_run_n outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
cwsp sp vss 15f
cwsn sn vss 15f
cwop outp vss 20f
cwon outn vss 20f
cwzp zp vss 5f
cwzn zn vss 5f
.ends integrator2

.subckt dac2_network dacp dacn sp sn vss arm_l=149.79 mid_l=22.55
* Rd2 as a T network: two 150 kohm arms a side and a 23.4 kohm middle (11.7 kohm to the
* differential ground) make 2.22 Mohm of transresistance from short strips. A single 2.2 Mohm
* strip is an RC line of several hundred ns.
xrap dacp midp vss sky130_fd_pr__res_high_po w=0.35 l={arm_l}
xrbp midp sp vss sky130_fd_pr__res_high_po w=0.35 l={arm_l}
xran dacn midn vss sky130_fd_pr__res_high_po w=0.35 l={arm_l}
xrbn midn sn vss sky130_fd_pr__res_high_po w=0.35 l={arm_l}
xrmid midp midn vss sky130_fd_pr__res_high_po w=0.35 l={mid_l}
cwmp midp vss 5f
cwmn midn vss 5f
.ends dac2_network

.subckt resonator xp xn sp sn vss arm_l=61.85 mid_l=106.6
* Rg from X2 back to S1, negative: X2P feeds S1N and X2N feeds S1P.
* Each 500 kohm arm is a chain of eight 62.5 kohm pieces, so that the benches see its delay.
* The 107 kohm middle puts 53.5 kohm to the differential ground, for 5.67 Mohm of transresistance.
xarmxp xp gmidp vss resonator_arm piece_l={arm_l}
xarmsn gmidp sn vss resonator_arm piece_l={arm_l}
xarmxn xn gmidn vss resonator_arm piece_l={arm_l}
xarmsp gmidn sp vss resonator_arm piece_l={arm_l}
xrgmid gmidp gmidn vss sky130_fd_pr__res_high_po w=0.35 l={mid_l}
cwgp gmidp vss 5f
cwgn gmidn vss 5f
.ends resonator

.subckt resonator_arm a b vss piece_l=61.85
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
xr8 n7 b vss sky130_fd_pr__res_high_po w=0.35 l={piece_l}
.ends resonator_arm

.subckt loop_filter inp inn x1p x1n x2p x2n d1p d1n d2p d2n vbp vbn nref vcm cm_en_n int_run_n avdd vss
* Both integrators and the resonator with the macro's values, which the transfer, noise and
* model benches instance as they stand.

* INTEGRATORS
* a1 = T/(R1 C1) = 0.08 with 200 kohm and 6.3 pF
xint1 inp inn s1p s1n s1p s1n x1p x1n c1s c1s d1p d1n vbp vbn nref vcm cm_en_n int_run_n avdd vss integrator
+ rin_l=200.05 rdac_l=200.05 cint_w=56.1 rnull_l=4
* a2 = 0.25 with 300 kohm and 1.34 pF, b2 = 0.034 with 2.22 Mohm, r = b2/(a1 a2) = 1.7
* tau_z = Rz C2 / T = 0.35 with 26.1 kohm, and Cz = 0.2 pF across Rz
* C2 is twice the 0.67 pF that the swing needs: OTA2's 3.8 pF input hangs on its summing node,
* and the larger C2 (and smaller Rz) keep its lag near 14 to 21 ns.
xint2 x1p x1n s2p s2n s2p s2n x2p x2n c2s c2s d2p d2n vbp vbn nref vcm cm_en_n int_run_n avdd vss integrator2
+ rin_l=300.58 arm_l=149.79 mid_l=22.55 rz_l=25.29 cz_w=9.9 cint_w=25.88

* RESONATOR
* g = T/(Rg C1) = 2.8e-3 with 5.67 Mohm, on integrator 2's halved swing
xres x2p x2n s1p s1n vss resonator arm_l=61.85 mid_l=106.6

* WIRE ESTIMATES
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
.ends loop_filter
