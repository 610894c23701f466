.subckt stedra inp inn vrefp vrefn vcm ibias clk pd dout ready avdd dvdd vss

* BIAS
xbias ibias vbp vbn nref vcm bias_en bias_en_n avdd vss cvb_bias

* INTEGRATORS
* a1 = T/(R1 C1) = 0.08 with 200 kohm and 6.3 pF
xint1 inp inn s1p s1n s1p s1n x1p x1n c1s c1s d1p d1n vbp vbn nref vcm cm_en_n int_run_n avdd vss integrator
+ rin_l=200.05 rdac_l=200.05 cint_w=56.1 rnull_l=4
* a2 = 0.25 with 300 kohm and 1.34 pF, b2 = 0.034 with 2.22 Mohm, r = b2/(a1 a2) = 1.7
* tau_z = Rz C2 / T = 0.35 with 26.1 kohm, and Cz = 0.2 pF across Rz
* C2 is twice the 0.67 pF that the swing needs: OTA2's 3.8 pF input hangs on its summing node,
* and the larger C2 (and smaller Rz) keep its lag near 14 to 21 ns.
xint2 x1p x1n s2p s2n s2p s2n x2p x2n c2s c2s d2p d2n vbp vbn nref vcm cm_en_n int_run_n avdd vss integrator2
+ rin_l=300.58 arm_l=149.79 mid_l=22.55 rz_l=25.29 cz_w=9.9 cint_w=25.88

* RESONATOR
* g = T/(Rg C1) = 2.8e-3 with 5.67 Mohm, on integrator 2's halved swing
xres x2p x2n s1p s1n vss resonator arm_l=61.85 mid_l=106.6

* QUANTIZER AND FEEDBACK
xcmp x2p x2n clk cmp_en d d_n avdd vss comparator
* d high puts VREFN on d1p and d2p, which feed the P summing nodes
xdac d d_n cmp_en cmp_en_n vrefp vrefn d1p d1n d2p d2n avdd vss dac
xshift d dec avdd dvdd vss level_up

* LOGIC
xseq clk pd dec bias_en bias_en_n cm_en cm_en_n int_run int_run_n cmp_en cmp_en_n ready dout dvdd vss
+ sequencer

* WIRE ESTIMATES
cwx1p x1p vss 30f
cwx1n x1n vss 30f
cwx2p x2p vss 20f
cwx2n x2n vss 20f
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
