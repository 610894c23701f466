.subckt cvb_bias ibias vbp vbn vcm bias_en bias_en_n avdd vss

* INPUT AND PD CUT
xmcut ibias bias_en nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA with 1 V of gate drive at ss
xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 2 uA, mirror reference

* MIRRORS
xmsinkp vbp nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 uA into the P replica
xmsinkm pgate nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1 uA into the PMOS mirror
xmpdiode pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt keeps VBN compliance at ss
xmpsource vbn pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 1 uA into the N replica

* P REPLICA
* The header gate is the bottom of its own stack, so VDLR settles one VSG,p above VCM.
xmheadr vdlr vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger of the OTA header, 1/16
xmpr pdrain vcm vdlr vcm sky130_fd_pr__pfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one finger of an OTA PMOS, 1/8

* REPLICA DRAIN CUTS
* In power-down the replicas' gates and bodies still sit at VCM while their drains are pulled to the
* rails, which would forward-bias their source junctions into VCM. The cuts open both stacks.
xmpdcut pdrain bias_en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA at a few mV
xmndcut ndrain bias_en_n vbn avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA at a few mV, VBN is high

* N REPLICA
xmnr ndrain vcm vslr vcm sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ one finger of an OTA NMOS, 1/8
xmfootr vslr vbn vftr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the OTA footer, 1/16
xmsenser vftr vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the CMFB sense device, 1/16

* PD PULL-OFFS
xmrefoff nref bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only discharges nref
xmpgoff pgate bias_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only pulls pgate up
xmvbpoff vbp bias_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA headers off
xmvbnoff vbn bias_en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns both OTA footers off

* WELL DIODES
* ps2dn stands in for every n-well, which the kit does not model. The p-well to deep n-well
* junction is a capacitor from the pw2dn card, as in the OTA.
cdpwr vcm avdd 28f $ p-well of xmnr, 60 um2 and 41 um
xddnwr vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=110 perim=46 $ deep n-well under xmnr
xdnwr vss vcm sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=41 $ n-well of xmpr
xdnwa vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=32 $ n-well of the AVDD PMOS devices

* WIRE ESTIMATES
cwvbp vbp vss 20f $ runs to both OTAs
cwvbn vbn vss 20f $ runs to both OTAs
cwnref nref vss 3f
cwpgate pgate vss 3f
cwvdlr vdlr vss 2f
cwpdrain pdrain vss 1f
cwndrain ndrain vss 1f
cwvslr vslr vss 2f
cwvftr vftr vss 2f

.ends cvb_bias
