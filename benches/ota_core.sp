OTA core alone, biased from the CVB bias, 2 pF per output
.include benches/fixtures.spice
.include circuits/cvb_bias.spice
.include circuits/ota_wells.spice

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrail rail 0 1.8

* BIAS THROUGH THE BENCH MIRROR
xibias ibias rail 0 bench_ibias
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 1k
vbias_en bias_en_src 0 {dvdd}
rbias_en bias_en_src bias_en 1k
rbias_en_n bias_en_n 0 1k
rcm_en_n cm_en_n 0 1k
xbias ibias vbp vbn nref vcm bias_en bias_en_n avdd 0 cvb_bias

* CORE UNDER TEST
* The 1 GH paths set the DC point only, so the core runs open loop above 1 Hz.
vstim_p stim_p 0 dc 0 ac 0.5
vstim_n stim_n 0 dc 0 ac -0.5
rstim_p stim_p stim_pr 1k
rstim_n stim_n stim_nr 1k
ccouple_p stim_pr inp 1
ccouple_n stim_nr inn 1
ldc_p outn inp 1g
ldc_n outp inn 1g
xota inp inn outp outn cms cms vbp vbn nref vcm cm_en_n avdd 0 ota
xwells inp inn avdd 0 ota_wells
cload_p outp 0 2p
cload_n outn 0 2p

.control
set num_threads=1
op
let iavdd_ua = -i(vavdd)*1e6
let vcm_err_mv = (0.5*(v(outp)+v(outn)) - v(vcm))*1000
echo "iavdd_ua = $&iavdd_ua"
echo "vcm_err_mv = $&vcm_err_mv"

ac dec 20 10 1g
let adiff = (v(outp)-v(outn))/(v(inp)-v(inn))
let adiff_db = db(adiff)
let adiff_ph = 180/pi*cph(adiff)
let gain_db = adiff_db[0]
let ugbw_hz = -1
let ph_ugbw = -180
meas ac ugbw_hz when adiff_db=0 fall=1
meas ac ph_ugbw find adiff_ph when adiff_db=0 fall=1
let ugbw_mhz = ugbw_hz/1e6
let diff_pm_deg = 180 + ph_ugbw
echo "ugbw_mhz = $&ugbw_mhz"
echo "gain_db = $&gain_db"
echo "diff_pm_deg = $&diff_pm_deg"
.endc
.end
