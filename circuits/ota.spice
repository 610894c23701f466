.subckt ota inp inn outp outn vbp vbn vcm cm_en_n avdd vss

* DTMOS INVERTERS
* inp drives outn and inn drives outp. Each body is tied to its own gate.
xmnp outn inp vsl inp sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 uA at VGS 0.41 V, ss 0 C
xmpp outn inp vdl inp sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 uA at VSG 0.42 V, ss 0 C
xmnn outp inn vsl inn sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to xmnp
xmpn outp inn vdl inn sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ matched to xmpp

* CVB CLAMP
* The header is a short device because pfet_01v8 needs about 0.9 V of VSG for 16 uA at ss with 1 um.
xmhead vdl vbp avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ 16 uA with 65 mV VDS at ss
xmfoot vsl vbn vft vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 uA at VGS 0.72 V, ss

* CMFB
xmsense vft cms vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ about 3 kohm at ss, triode
xmhold cms cm_en_n vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties CMS to VCM while CM_EN is low
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ 1 Mohm, keeps the in-place gain
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ matched to xrsp
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, holds CMS on the output average above 1 MHz
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xcsp

* WELL DIODES
* The kit has no n-well to substrate model, so ps2dn stands in for every n-well.
* The p-well to deep n-well junctions are capacitors taken from the kit's pw2dn card at 0.55 V
* reverse. The card carries a series resistance of picoohms on its anode, which makes ngspice's
* matrix singular when the anode is a signal node. Their leakage is femtoamps.
cdpwp inp avdd 70f $ p-well of xmnp, 182 um2 and 54 um
cdpwn inn avdd 70f $ p-well of xmnn
xddnw vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=546 perim=96 $ deep n-well under both p-wells
xdnwp vss inp sky130_fd_pr__model__parasitic__diode_ps2dn area=182 perim=54 $ n-well of xmpp
xdnwn vss inn sky130_fd_pr__model__parasitic__diode_ps2dn area=182 perim=54 $ n-well of xmpn
xdnwh vss avdd sky130_fd_pr__model__parasitic__diode_ps2dn area=57 perim=37 $ n-well of xmhead

* WIRE ESTIMATES
cwvdl vdl vss 6f
cwvsl vsl vss 6f
cwvft vft vss 3f
cwcms cms vss 3f

.ends ota
