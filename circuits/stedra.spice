.subckt stedra inp inn vrefp vrefn vcm ibias clk pd dout ready avdd dvdd vss

* BIAS
xbias ibias vbp vbn nref vcm bias_en bias_en_n avdd vss cvb_bias

* LOOP FILTER
xloop inp inn x1p x1n x2p x2n d1p d1n d2p d2n vbp vbn nref vcm cm_en_n int_run_n avdd vss loop_filter

* QUANTIZER AND FEEDBACK
xcmp x2p x2n clk cmp_en d d_n avdd vss comparator
* d high puts VREFN on d1p and d2p, which feed the P summing nodes
xdac d d_n cmp_en cmp_en_n vrefp vrefn d1p d1n d2p d2n avdd vss dac
xshift d dec avdd dvdd vss level_up

* LOGIC
xseq clk pd dec bias_en bias_en_n cm_en cm_en_n int_run int_run_n cmp_en cmp_en_n ready dout dvdd vss
+ sequencer

* WIRE ESTIMATES
cwd1p d1p vss 15f
cwd1n d1n vss 15f
cwd2p d2p vss 15f
cwd2n d2n vss 15f
cwvbp vbp vss 30f
cwvbn vbn vss 30f
cwcmen cm_en_n vss 40f
cwrun int_run_n vss 40f
cwcmp cmp_en vss 20f
cwcmpn cmp_en_n vss 20f
cwbias bias_en vss 10f
cwbiasn bias_en_n vss 10f
cwdec dec vss 10f
.ends stedra
