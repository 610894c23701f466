.subckt dac d d_n en en_n vrefp vrefn o1p o1n o2p o2n avdd vss

* P-SIDE GATE LOGIC
* Each gate waits for the opposite switch gate to settle off, so VREFP and VREFN are never bridged.
* The sense input arrives last and sits next to the output of each stack, where it has only the
* output node to move. The P and N sides must stay identical, or their rise-to-fall differences part.
xpp_na pgate_p_pre noff_p pp_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, last input next to the output
xpp_nb pp_s1 d_n pp_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xpp_nc pp_s2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series, off in power-down
xpp_pa pgate_p_pre en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on in power-down, L 0.15 is safe
xpp_pb pgate_p_pre d_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ turn-off edge of the PMOS switch starts here, doubled for mismatch at ss
xpp_pc pgate_p_pre noff_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, leakage
xnp_pa ngate_p_pre pon_p np_s1 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, last input next to the output
xnp_pb np_s1 d_n np_s2 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, standard PMOS is weak at ss
xnp_pc np_s2 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series, off in power-down
xnp_na ngate_p_pre en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 5 um mid stage
xnp_nb ngate_p_pre d_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 5 um mid stage
xnp_nc ngate_p_pre pon_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the 5 um mid stage

* P-side buffers and feedback
xpp_m1n pgate_p_mid pgate_p_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the last stage
xpp_m1p pgate_p_mid pgate_p_pre avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ off in power-down, L 0.18 for leakage, wide for mismatch at ss
xpp_m2n pgate_p pgate_p_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-on edge of the PMOS switch
xpp_m2p pgate_p pgate_p_mid avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 0.45 pF gate in about 1 ns at ss, L 0.15 (on in power-down)
xnp_m1n ngate_p_mid ngate_p_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the last stage
xnp_m1p ngate_p_mid ngate_p_pre avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ on in power-down
xnp_m2n ngate_p ngate_p_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ turn-off edge of the NMOS switch
xnp_m2p ngate_p ngate_p_mid avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 0.12 pF switch gate in about 1 ns at ss, off in power-down
xpo_n pon_p pgate_p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sense inverter, 4x minimum to cut its mismatch
xpo_p pon_p pgate_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths keep the trip below mid-rail, off in power-down
xno_n noff_p ngate_p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sense inverter, 4x minimum to cut its mismatch
xno_p noff_p ngate_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ equal widths keep the trip below mid-rail, on in power-down

* N-SIDE GATE LOGIC
xpn_na pgate_n_pre noff_n pn_s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to P side
xpn_nb pn_s1 d pn_s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to P side
xpn_nc pn_s2 en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to P side
xpn_pa pgate_n_pre en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, leakage
xpn_pb pgate_n_pre d avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to P side
xpn_pc pgate_n_pre noff_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, leakage
xnn_pa ngate_n_pre pon_n nn_s1 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to P side
xnn_pb nn_s1 d nn_s2 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to P side
xnn_pc nn_s2 en_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to P side
xnn_na ngate_n_pre en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to P side
xnn_nb ngate_n_pre d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to P side
xnn_nc ngate_n_pre pon_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to P side

* N-side buffers and feedback
xpn_m1n pgate_n_mid pgate_n_pre vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to P side
xpn_m1p pgate_n_mid pgate_n_pre avdd avdd sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to P side
xpn_m2n pgate_n pgate_n_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to P side
xpn_m2p pgate_n pgate_n_mid avdd avdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to P side
xnn_m1n ngate_n_mid ngate_n_pre vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to P side
xnn_m1p ngate_n_mid ngate_n_pre avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to P side
xnn_m2n ngate_n ngate_n_mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to P side
xnn_m2p ngate_n ngate_n_mid avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to P side
xpo2_n pon_n pgate_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to P side
xpo2_p pon_n pgate_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to P side
xno2_n noff_n ngate_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to P side
xno2_p noff_n ngate_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to P side

* SWITCHES
* Switches are lvt because a standard PMOS passing 0.85 V at ss needs over 400 um for 200 Ohm.
* The PMOS n-wells sit at VREFP to avoid body effect. Off gates are reverse biased, so leakage stays small.
xs1p_p o1p pgate_p vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ below 200 Ohm at 0.85 V, ss
xs1p_n o1p ngate_p vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 130 Ohm at 0.25 V, ss
xs1n_p o1n pgate_n vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xs1p_p
xs1n_n o1n ngate_n vrefn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xs1p_n
xs2p_p o2p pgate_p vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ below 2.1 kOhm, ss
xs2p_n o2p ngate_p vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ below 2.1 kOhm, ss
xs2n_p o2n pgate_n vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 m=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ matched to xs2p_p
xs2n_n o2n ngate_n vrefn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched to xs2p_n

* WIRE ESTIMATES
cw_pgate_p pgate_p vss 10f $ wire estimate
cw_ngate_p ngate_p vss 10f $ wire estimate
cw_pgate_n pgate_n vss 10f $ wire estimate
cw_ngate_n ngate_n vss 10f $ wire estimate
cw_o1p o1p vss 10f $ wire estimate
cw_o1n o1n vss 10f $ wire estimate
cw_o2p o2p vss 5f $ wire estimate
cw_o2n o2n vss 5f $ wire estimate
.ends dac
