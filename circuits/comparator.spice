.subckt comparator inp inn clk cmp_en d d_n avdd vss

* CLOCK GATE
* The DVDD-level inputs drive AVDD gates directly. A PMOS gate above AVDD is only further off.
xgate_na gate_n clk gate_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fall well under 1 ns
xgate_nb gate_s cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xgate_pa gate_n clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no VDS in power-down, so L 0.15
xgate_pb gate_n cmp_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no VDS in power-down, so L 0.15
xclk_n clock gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tail and precharge off fast
xclk_p clock gate_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down, L 0.18 for ff leakage

* STRONGARM LATCH
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 uA peak at tt
xin_p pair_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.55 V common mode, small for kickback
xin_n pair_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xin_p
xlat_np set_n reset_n pair_p vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration gm over small load
xlat_nn reset_n set_n pair_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xlat_np
xlat_pp set_n reset_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sees no VDS in reset
xlat_pn reset_n set_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xlat_pp
xpre_sp set_n clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge within 50 ns reset
xpre_sn reset_n clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
xpre_pp pair_p clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears memory on pair drains
xpre_pn pair_n clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears memory on pair drains

* OUTPUT INVERTERS
* Inverters give both StrongARM outputs equal loads. A latch gate on them would load each side by its state and add offset.
xsinv_n set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on set_n
xsinv_p set set_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off in power-down
xrinv_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsinv_n
xrinv_p reset reset_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xsinv_p

* SR LATCH
xsr_qna q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_qnb q q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_qpa sr_q reset avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L 0.18 for leakage
xsr_qpb q q_n sr_q avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xsr_bna q_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_bnb q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_bpa sr_b set avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, L 0.18 for leakage
xsr_bpb q_n q sr_b avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair

* RETIMING DELAY
* The strobe is the gated clock delayed by an RC ramp, so it never depends on the input.
xdly_n drive clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 250 kOhm load, tiny current
xdly_p drive clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 250 kOhm load, on in power-down
xdly_r drive ramp vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm, tau about 13 ns
xdly_c ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF
xslow_n late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 limits crowbar on the slow ramp
xslow_p late ramp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt trips near mid-rail at ss, long L for ff leakage
xstb_nn strobe_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sharpens the edge
xstb_np strobe_n late avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the edge, on in power-down
xstb_pn strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives four flip-flop gates
xstb_pp strobe strobe_n avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives four flip-flop gates, off in power-down

* RETIMING FLIP-FLOP
* master, transparent while strobe is low
xms_tn master strobe_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xms_tp master strobe q avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xms_in master_n master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xms_ip master_n master avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xms_fn master master_n ms_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xms_fnc ms_fn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xms_fp master master_n ms_fp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xms_fpc ms_fp strobe_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock

* slave, transparent while strobe is high
xsl_tn slave strobe master_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xsl_tp slave strobe_n master_n avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xsl_in slave_n slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsl_ip slave_n slave avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsl_fn slave slave_n sl_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsl_fnc sl_fn strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xsl_fp slave slave_n sl_fp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xsl_fpc sl_fp strobe avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock

* OUTPUT BUFFERS
xout_dn d slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ DAC driver and level shifter inputs, about 20 fF
xout_dp d slave avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balances xout_dn at ss
xout_bn d_n slave_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xout_dn
xout_bp d_n slave_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to xout_dp

* WIRE ESTIMATES
cw_clock clock vss 5f $ wire estimate
cw_tail tail vss 1f $ wire estimate
cw_pair_p pair_p vss 1f $ wire estimate
cw_pair_n pair_n vss 1f $ wire estimate
cw_set set_n vss 2f $ wire estimate
cw_reset reset_n vss 2f $ wire estimate
cw_set_out set vss 1f $ wire estimate
cw_reset_out reset vss 1f $ wire estimate
cw_q q vss 2f $ wire estimate
cw_q_n q_n vss 2f $ wire estimate
cw_ramp ramp vss 2f $ wire estimate
cw_strobe strobe vss 3f $ wire estimate
cw_strobe_n strobe_n vss 3f $ wire estimate
cw_d d vss 5f $ wire estimate
cw_d_n d_n vss 5f $ wire estimate
.ends comparator
