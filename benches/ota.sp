OTA core with CVB bias, 2 pF per output

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench bench 0 1.8

* IBIAS FROM A BENCH MIRROR
rset pbias 0 560k
xbdiode pbias pbias bench bench sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbmirror ibias_src pbias bench bench sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

vibias ibias_src ibias 0

* ENABLES
vbias_en bias_en_src 0 {dvdd}
vbias_en_n bias_en_n_src 0 0
vcm_en_n cm_en_n_src 0 0
rbias_en bias_en_src bias_en 1k
rbias_en_n bias_en_n_src bias_en_n 1k
rcm_en_n cm_en_n_src cm_en_n 1k

* VCM
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k

* BIAS
xbias ibias vbp vbn nref vcm bias_en bias_en_n avdd 0 cvb_bias

* OTA UNDER TEST
* The 1 GH paths set the DC point only, so the OTA runs open loop above 1 Hz.
vstim_p stim_p 0 dc 0 ac 0.5
vstim_n stim_n 0 dc 0 ac -0.5
rstim_p stim_p stim_pr 1k
rstim_n stim_n stim_nr 1k
ccouple_p stim_pr inp 1
ccouple_n stim_nr inn 1
ldc_p outn shift_p 1g
ldc_n outp shift_n 1g
rshift_p shift_p inp 1meg
rshift_n shift_n inn 1meg
ishift_p 0 inp dc 0
ishift_n 0 inn dc 0
xota inp inn outp outn cms cms vbp vbn nref vcm cm_en_n avdd 0 ota
xwells inp inn avdd 0 ota_wells
cload_p outp 0 2p
cload_n outn 0 2p

* Resistive next-stage load, removed (1 Tohm) except in the in-place gain run
rnext_p outp vcm_src 1t
rnext_n outn vcm_src 1t

* SECOND OTA
* It loads the bias like the second integrator and doubles as the CM loop-break copy.
* The CM integrator needs its loop closed at DC, so the 1 GH path joins the average to the sense
* gate and vcm_test drives the gate above 1 Hz. Its loads are 2 pF only, not the integrator's.
vcm_test vcm_test_src 0 dc 0 ac 1
rcm_test vcm_test_src vcm_test 100
ccm_test vcm_test cmg2 1
lcm2 cms2 cmg2 1g
ldc2_p outn2 inp2 1g
ldc2_n outp2 inn2 1g
cgnd2_p inp2 0 1
cgnd2_n inn2 0 1
xota2 inp2 inn2 outp2 outn2 cms2 cmg2 vbp vbn nref vcm cm_en_n avdd 0 ota
xwells2 inp2 inn2 avdd 0 ota_wells
cload2_p outp2 0 2p
cload2_n outn2 0 2p

.control
set num_threads=1

* OPERATING POINT
op
let iavdd_ua = -i(vavdd)*1e6
let ibias_ua = i(vibias)*1e6
let vout_cm_v = 0.5*(v(outp)+v(outn))
let vcm_err_mv = (vout_cm_v - v(vcm))*1000
let vdl_v = v(xota.vdl)
let vsl_v = v(xota.vsl)
let header_vds_v = v(avdd) - v(xota.vdl)
let dvdd_v = v(dvdd)
let vbs1 = v(inp) - v(xota.vsl)
let vbs2 = v(inn) - v(xota.vsl)
let vbs3 = v(xota.vdl) - v(inp)
let vbs4 = v(xota.vdl) - v(inn)
let vbs_fwd_max_v = vbs1
if vbs2 > vbs_fwd_max_v
  let vbs_fwd_max_v = vbs2
end
if vbs3 > vbs_fwd_max_v
  let vbs_fwd_max_v = vbs3
end
if vbs4 > vbs_fwd_max_v
  let vbs_fwd_max_v = vbs4
end
echo "vbs_fwd_max_v = $&vbs_fwd_max_v"
echo "iavdd_ua = $&iavdd_ua"
echo "ibias_ua = $&ibias_ua"
echo "vout_cm_v = $&vout_cm_v"
echo "vcm_err_mv = $&vcm_err_mv"
echo "vdl_v = $&vdl_v"
echo "vsl_v = $&vsl_v"
echo "header_vds_v = $&header_vds_v"

* OPEN-LOOP AC
ac dec 20 10 1g
let adiff = (v(outp)-v(outn))/(v(inp)-v(inn))
let adiff_db = db(adiff)
let adiff_ph = 180/pi*cph(adiff)
let gain_db = adiff_db[0]
let lcm = -v(cms2)/v(cmg2)
let lcm_db = db(lcm)
let lcm_ph = 180/pi*cph(lcm)
let cm_dc_db = lcm_db[0]
let cm_dc_phase_deg = lcm_ph[0]
let ugbw_hz = -1
let ph_ugbw = -180
let cm_ugbw_hz = -1
let ph_cm = -180
meas ac ugbw_hz when adiff_db=0 fall=1
meas ac ph_ugbw find adiff_ph when adiff_db=0 fall=1
meas ac cm_ugbw_hz when lcm_db=0 fall=1
meas ac ph_cm find lcm_ph when lcm_db=0 fall=1
let ugbw_mhz = ugbw_hz/1e6
let diff_pm_deg = 180 + ph_ugbw
let cm_ugbw_mhz = cm_ugbw_hz/1e6
let cm_pm_deg = 180 + ph_cm
echo "ugbw_mhz = $&ugbw_mhz"
echo "gain_db = $&gain_db"
echo "diff_pm_deg = $&diff_pm_deg"
echo "cm_ugbw_mhz = $&cm_ugbw_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_dc_db = $&cm_dc_db"
echo "cm_dc_phase_deg = $&cm_dc_phase_deg"

* GAIN AT THE SWING LIMIT
* 0.1 uA through each 1 Mohm shift resistor moves each output by about 0.1 V.
alter ishift_p dc = 0.1u
alter ishift_n dc = -0.1u
op
let swing_pos_v = v(outp) - v(vcm)
echo "swing_pos_v = $&swing_pos_v"
ac lin 1 10 10
let gain_swing_pos_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_swing_pos_db = $&gain_swing_pos_db"
alter ishift_p dc = -0.1u
alter ishift_n dc = 0.1u
op
let swing_neg_v = v(outp) - v(vcm)
echo "swing_neg_v = $&swing_neg_v"
ac lin 1 10 10
let gain_swing_neg_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_swing_neg_db = $&gain_swing_neg_db"
alter ishift_p dc = 0
alter ishift_n dc = 0

* GAIN IN PLACE
alter rnext_p = 300k
alter rnext_n = 300k
op
ac lin 1 10 10
let gain_inplace_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
echo "gain_inplace_db = $&gain_inplace_db"
alter rnext_p = 1t
alter rnext_n = 1t

* POWER-DOWN
op
let dvdd_v = v(dvdd)
alter vbias_en dc = 0
alter vbias_en_n dc = $&dvdd_v
alter vcm_en_n dc = $&dvdd_v
op
let ipd_na = -i(vavdd)*1e9
echo "ipd_na = $&ipd_na"
.endc

.end
