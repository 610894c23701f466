.subckt cvb_bias ibias vbp vbn nref vcm bias_en bias_en_n avdd vss

* Each replica is written as m fingers of the OTA's drawn width, as the drawn core extracts, so
* that VBN is set for the drawn footer. With nf the kit's model gives a 1 um footer finger 9%
* more current at ss, and the CM integrator then started each wake-up far from its trim. mult
* scales the kit's mismatch to the whole device, which m alone leaves at one finger's.

* INPUT AND PD CUT
xmcut ibias bias_en nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA with 1 V of gate drive at ss
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 2 uA, mirror reference, also for the CM integrator tails
xmsinkp vbp nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 1 uA into the P replica

* P REPLICA
* The header gate is the bottom of its own stack, so VDLR settles one VSG,p above VCM.
xmheadr vdhr vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the OTA header, 1/16
xrheadr vdhr vdlr vss sky130_fd_pr__res_high_po w=0.35 l=110 $ 16 times the OTA's header resistor
xmpr pdrain vcm vdlr vcm sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 ad=6.53 as=6.53 pd=45.58 ps=45.58 $ one finger of an OTA PMOS, 1/16 of the pair

* HEADER COPY
* A whole OTA's header, resistor and PMOS on VBP feed the N replica, so VBN is set for the
* current that the OTA's header really passes, also at ss where the IR drop limits it.
* The 16 uA also charges both trim integrators and the drawn OTAs' bias wiring within 0.4 us of
* BIAS_EN. Half of it left VBN 80 ns late at ss with the extracted OTAs.
xmheadc vdhc vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=16 mult=16 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ the 16 header fingers
xrheadc vdhc vdlc vss sky130_fd_pr__res_high_po w=0.35 l=6 $ the OTA's header resistor
xmpc ndrain vcm vdlc vcm sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 m=16 mult=16 ad=3.2625 as=3.2625 pd=22.79 ps=22.79 $ both OTA PMOS

* REPLICA DRAIN CUTS
* In power-down the replicas' gates and bodies still sit at VCM while their drains are pulled to the
* rails, which would forward-bias their source junctions into VCM. The cuts open both stacks.
xmpdcut pdrain bias_en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA at a few mV
xmndcut ndrain bias_en_n vbn avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ 16 uA with 0.7 V of gate drive, VBN is high

* N REPLICA
* A whole OTA's footer stack, so it carries the header copy's current at the OTA's density.
xmnr ndrain vcm vslr vcm sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 m=16 mult=16 ad=2.175 as=2.175 pd=15.29 ps=15.29 $ both OTA NMOS
xmfootr vslr vbn vftr vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=16 mult=16 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ the 16 footer fingers
xmsenser vftr vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 m=16 mult=16 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ the CMFB reference, a copy of the sense device, gate at VCM

* PD PULL-OFFS
xmrefoff nref bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only discharges nref
xmvbpoff vbp bias_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA headers and the header copy off
xmvbnoff vbn bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA footers and integrators off

* WELL DIODES
* ps2dn stands in for every n-well, which the kit does not model. The p-well to deep n-well
* junction is a capacitor from the pw2dn card, as in the OTA.
cdpwr vcm avdd 220f $ p-well of xmnr, as both OTA input p-wells
xddnwr vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=960 perim=130 $ deep n-well under xmnr
xdnwr vss vcm sky130_fd_pr__model__parasitic__diode_ps2dn area=1040 perim=190 $ n-wells of xmpr and xmpc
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
