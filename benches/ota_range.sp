OTA output range, inverting gain of ten with the CVB bias
* The loop model clips each integrator where the OTA's incremental gain has halved. The OTA runs
* in a closed loop of 100 kohm in and 1 Mohm back a side, so the DC sweep reaches its rails, and
* the post divides the output's steps by the input's.

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench bench 0 1.8

* IBIAS FROM A BENCH MIRROR
rset pbias 0 560k
xbdiode pbias pbias bench bench sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmirror ibias pbias bench bench sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLES AND VCM
von on 0 {dvdd}
voff off 0 0
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k

* BIAS
xbias ibias vbp vbn nref vcm on off avdd 0 cvb_bias

* DRIVE
vdrive drive 0 dc 0
edrive_p in_p vcm_src drive 0 0.5
edrive_n in_n vcm_src drive 0 -0.5

* OTA IN FEEDBACK
* gp drives outn, so the feedback to gp comes from outn.
rin_p in_p gp 100k
rin_n in_n gn 100k
rfb_p outn gp 1meg
rfb_n outp gn 1meg
xota gp gn outp outn cms cms vbp vbn nref vcm off avdd 0 ota
xwells gp gn avdd 0 ota_wells
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-6 vntol=1e-9
dc vdrive -0.12 0.12 0.5m
wrdata ota_range.txt v(outp) v(outn) v(gp) v(gn) v(vcm)
.endc
.end
