.subckt cvb_bias ibias vbp vbn nref vcm bias_en bias_en_n avdd vss

* INPUT AND PD CUT
xmcut ibias bias_en nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA with 1 V of gate drive at ss
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 2 uA, mirror reference, also for the CM integrator tails
xmsinkp vbp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 uA into the P replica

* P REPLICA
* The header gate is the bottom of its own stack, so VDLR settles one VSG,p above VCM.
xmheadr vdhr vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the OTA header, 1/16
xrheadr vdhr vdlr vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 16 times the OTA's header resistor
xmpr pdrain vcm vdlr vcm sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.53 as=6.53 pd=45.58 ps=45.58 $ one finger of an OTA PMOS, 1/16 of the pair

* HEADER COPY
* Half an OTA's header, resistor and PMOS on VBP feed the N replica, so VBN is set for the
* current that the OTA's header really passes, also at ss where the IR drop limits it.
* The 8 uA also charges both trim integrators within 0.4 us of BIAS_EN.
xmheadc vdhc vbp avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 of the 16 header fingers
xrheadc vdhc vdlc vss sky130_fd_pr__res_high_po w=0.35 l=12.9 $ twice the OTA's header resistor
xmpc ndrain vcm vdlc vcm sky130_fd_pr__pfet_01v8_lvt w=180 l=1.5 nf=8 ad=26.1 as=32.63 pd=182.32 ps=227.9 $ one OTA PMOS, half the pair

* REPLICA DRAIN CUTS
* In power-down the replicas' gates and bodies still sit at VCM while their drains are pulled to the
* rails, which would forward-bias their source junctions into VCM. The cuts open both stacks.
xmpdcut pdrain bias_en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA at a few mV
xmndcut ndrain bias_en_n vbn avdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 8 uA with 0.7 V of gate drive, VBN is high

* N REPLICA
* Half an OTA's footer stack, so it carries the header copy's current at the OTA's density.
xmnr ndrain vcm vslr vcm sky130_fd_pr__nfet_01v8_lvt w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ one OTA NMOS, half the pair
xmfootr vslr vbn vftr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 of the 16 footer fingers
xmsenser vftr vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ the CMFB reference, half the sense device, gate at VCM

* PD PULL-OFFS
xmrefoff nref bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only discharges nref
xmvbpoff vbp bias_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA headers and the header copy off
xmvbnoff vbn bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA footers and integrators off

* WELL DIODES
* ps2dn stands in for every n-well, which the kit does not model. The p-well to deep n-well
* junction is a capacitor from the pw2dn card, as in the OTA.
cdpwr vcm avdd 110f $ p-well of xmnr, as an OTA input p-well
xddnwr vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=480 perim=90 $ deep n-well under xmnr
xdnwr vss vcm sky130_fd_pr__model__parasitic__diode_ps2dn area=560 perim=130 $ n-wells of xmpr and xmpc
xdnwa vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=50 $ n-well of the AVDD PMOS devices

* WIRE ESTIMATES
cwvbp vbp vss 20f $ runs to both OTAs
cwvbn vbn vss 20f $ runs to both OTAs
cwnref nref vss 3f
cwvdhr vdhr vss 2f
cwvdlr vdlr vss 2f
cwvdhc vdhc vss 2f
cwvdlc vdlc vss 3f
cwpdrain pdrain vss 1f
cwndrain ndrain vss 2f
cwvslr vslr vss 3f
cwvftr vftr vss 3f

.ends cvb_bias
