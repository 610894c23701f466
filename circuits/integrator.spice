.subckt integrator inp inn sp sn gp gn outp outn cms cmg dacp dacn vbp vbn vcm cm_en_n int_run_n avdd vss
+ rin_l=200.05 rdac_l=200.05 cint_w=56.1
* Non-inverting differentially: sp drives outn and sn drives outp.
* The summing nodes (sp, sn) and the OTA inputs (gp, gn) are separate ports, and so are the
* CMFB average (cms) and sense gate (cmg), so that the stability bench can break both loops.
* The top level joins each pair.
* Resistor lengths are for w=0.35 res_high_po (995 ohm/um plus 0.96 kohm of heads at tt).

* OTA
xota gp gn outp outn cms cmg vbp vbn vcm cm_en_n avdd vss ota

* INPUT RESISTORS
xrinp inp sp vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}
xrinn inn sn vss sky130_fd_pr__res_high_po w=0.35 l={rin_l}

* DAC RESISTORS
xrdacp dacp sp vss sky130_fd_pr__res_high_po w=0.35 l={rdac_l}
xrdacn dacn sn vss sky130_fd_pr__res_high_po w=0.35 l={rdac_l}

* INTEGRATING CAPACITORS
* Bottom plate (c1) on the OTA output, which is the low-impedance node.
xcp sp outn sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w}
xcn sn outp sky130_fd_pr__cap_mim_m3_1 w={cint_w} l={cint_w}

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
