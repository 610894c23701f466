.subckt ota inp inn outp outn cms cmg vbp vbn vcm cm_en_n avdd vss

* DTMOS INVERTERS
* inp drives outn and inn drives outp. Each body is tied to its own gate.
xmnp outn inp vsl inp sky130_fd_pr__nfet_01v8_lvt w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ 8 uA near VGS 0.36 V, L 1.5 keeps 34 dB at ff and 70 C
xmpp outn inp vdl inp sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ 8 uA near VSG 0.44 V at ss and 0 C, under the 0.45 V forward-bias limit
xmnn outp inn vsl inn sky130_fd_pr__nfet_01v8_lvt w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ matched to xmnp
xmpn outp inn vdl inn sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9 $ matched to xmpp

* CVB CLAMP
* The header is a short device because pfet_01v8 needs about 0.9 V of VSG for 16 uA at ss with 1 um.
xmhead vdl vbp avdd avdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 16 uA in triode at ss, L 0.25 for ff leakage with the gate at AVDD
xmfoot vsl vbn vft vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 uA at VGS 0.72 V, ss

* CMFB
xmsense vft cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ about 3 kohm at ss, triode
xmhold cmg cm_en_n vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the sense gate to VCM while CM_EN is low
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ 1 Mohm, keeps the in-place gain
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ matched to xrsp
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, holds CMS on the output average above 1 MHz
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xcsp

* WELL DIODES
* The kit has no n-well to substrate model, so ps2dn stands in for every n-well.
* The p-well to deep n-well junctions are capacitors taken from the kit's pw2dn card at 0.55 V
* reverse. The card carries a series resistance of picoohms on its anode, which makes ngspice's
* matrix singular when the anode is a signal node. Their leakage is femtoamps.
cdpwp inp avdd 110f $ p-well of xmnp, 320 um2 and 72 um
cdpwn inn avdd 110f $ p-well of xmnn
xddnw vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=960 perim=130 $ deep n-well under both p-wells
xdnwp vss inp sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72 $ n-well of xmpp
xdnwn vss inn sky130_fd_pr__model__parasitic__diode_ps2dn area=320 perim=72 $ n-well of xmpn
xdnwh vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=57 perim=37 $ n-well of xmhead

* WIRE ESTIMATES
cwvdl vdl vss 6f
cwvsl vsl vss 6f
cwvft vft vss 3f
cwcms cms vss 3f

.ends ota
