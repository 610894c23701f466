.subckt ota inp inn outp outn cms cmg vbp vbn nref vcm cm_en_n avdd vss

* Each device is written as m fingers of its drawn width, as the drawn core extracts. Written
* with nf, the kit's model gives the 1 um footer fingers 9% more current at ss. mult scales the
* kit's mismatch to the whole device, which m alone leaves at one finger's.

* DTMOS INVERTERS
* inp drives outn and inn drives outp. Each body is tied to its own gate.
xmnp outn inp vsl inp sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 m=8 mult=8 ad=2.175 as=2.175 pd=15.29 ps=15.29 $ 8 uA near VGS 0.36 V, L 1.5 keeps 34 dB at ff and 70 C
xmpp outn inp vdl inp sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 m=8 mult=8 ad=3.2625 as=3.2625 pd=22.79 ps=22.79 $ 4 uA at VSG 0.42 V at ss and 0 C, which keeps ugbw near 15 MHz there
xmnn outp inn vsl inn sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 m=8 mult=8 ad=2.175 as=2.175 pd=15.29 ps=15.29 $ matched to xmnp
xmpn outp inn vdl inn sky130_fd_pr__pfet_01v8_lvt w=22.5 l=1.5 m=8 mult=8 ad=3.2625 as=3.2625 pd=22.79 ps=22.79 $ matched to xmpp

* CVB CLAMP
* At ss the replica cannot reach its current and turns the header fully on. The IR drop of
* xrhead then sets the current, and it keeps the PMOS forward bias near 0.42 V.
xmhead vdh vbp avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 m=16 mult=16 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ 16 uA in triode at tt, L 0.25 for ff leakage with the gate at AVDD
xrhead vdh vdl vss sky130_fd_pr__res_high_po w=0.35 l=6 $ 6.9 kohm, 75 mV at ss with about 8 uA
xmfoot vsl vbn vft vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=14 mult=14 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 14 of 16 footer fingers on the replica gate, 1 uA each at tt
xmtrim vsl vbl vft vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=2 mult=2 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 2 fingers on the integrator, a 12% trim range

* CMFB SENSE
xmsense vft cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 m=16 mult=16 ad=0.58 as=0.58 pd=4.29 ps=4.29 $ 27 mV across it at ss and 9 mV at ff, triode at every corner
xmhold cmg cm_en_n vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the sense gate to VCM while CM_EN is low
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ 1 Mohm, keeps the in-place gain
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=995 $ matched to xrsp
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, holds CMS on the output average above 1 MHz
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to xcsp
xccm cms vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, common-mode load only, cuts the comparator kickback at ff

* CM INTEGRATOR
* A symmetric OTA in weak inversion compares the sense gate with VCM and integrates onto the trim
* gate. Both of its outputs sit near a footer VGS, so its systematic offset stays under 1 mV.
* The tail is mirrored from IBIAS rather than VBN. VBN follows the footer current, which falls at
* ss where the integral loop is already slowest and rises at ff where its margin is smallest.
* The input side runs at four times the output current. Every device then has four times the area
* of a 0.3 uA design with the same transconductance and internal poles, which halves the offset.
* Each diode is two units in parallel and each quarter-current output two units in series. A mirror
* with units of two lengths showed 7 mV of systematic offset at tt, so a mirror's units share one size.
xmtail tail nref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=1 m=2 mult=2 ad=0.406 as=0.406 pd=3.09 ps=3.09 $ 2.7 uA at tt from the IBIAS mirror, 2.6 at ss and 2.5 at ff, off in power-down
xmeas eas cmg tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ 64 um2 for 0.9 mV of offset (one sigma), weak inversion at 1.3 uA
xmear ear vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.29 ps=8.29 $ matched to xmeas
xmlds1 eas eas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load unit at 0.67 uA, leaves the pair 0.25 V of VDS at ss
xmlds2 eas eas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second load unit
xmldr1 ear ear avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmlds1
xmldr2 ear ear avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xmlds2
xmlos1 stackp eas avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units in series source a quarter of the load current into the trim gate
xmlos2 vbl eas stackp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper unit, 0.10 V of VDSAT against 0.28 V across it at ss
xmlor1 emr ear avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copies the full load current to the NMOS diode, so its pole stays at the load's
xmlor2 emr ear avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
xmnmd1 emr emr vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ diode unit, about a footer VGS like the trim gate, 5 um long because the series output of 10 um lags
xmnmd2 emr emr vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ second diode unit
xmnmo1 stackn emr vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ two units in series sink a quarter of the diode current from the trim gate
xmnmo2 vbl emr stackn vss sky130_fd_pr__nfet_01v8 w=2.1 l=5 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ upper unit
xrint vbl vbz vss sky130_fd_pr__res_high_po w=0.35 l=350 $ 350 kohm, zero near 1.1 MHz for CM phase margin at ff
xcint vbz vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, integral path, small because VBN presets it and 0.58 pF made VBN late for CM_EN at ss
* The integral capacitor is preset along with the trim gate. Through 350 kohm alone it lags VBN by
* more than the time from VBN settling to CM_EN, and the trim gate would drop to it on release.
xmpre vbl cm_en_n vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets the trim gate to VBN while CM_EN is low, and pulls it off in power-down
xmprez vbz cm_en_n vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ presets the integral capacitor the same way

.ends ota
