.subckt comparator inp inn clk cmp_en d d_n avdd vss

* CLOCK GATE
* The DVDD-level inputs drive AVDD gates directly. A PMOS gate above AVDD is only further off.
xgate_na gate_n clk gate_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, fall well under 1 ns
xgate_nb gate_s cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xgate_pa gate_n clk avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no VDS in power-down, so L 0.15
xgate_pb gate_n cmp_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no VDS in power-down, so L 0.15
xclk_n clock gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds tail and precharge off fast
xclk_p clock gate_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in power-down, L 0.18 for ff leakage

* INPUT CAPACITORS
* The pair's kickback is common mode, about 7.5 mV on X2 at each CLK edge, which the wake-up
* window counts. A capacitor on each input absorbs it. The bottom plate goes to ground.
xckp inp vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF
xckn inn vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ matched to xckp

* STRONGARM LATCH
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 40 uA peak at tt
xin_p pair_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for 0.55 V common mode, small for kickback
xin_n pair_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xin_p
xlat_np set_n reset_n pair_p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, standard devices regenerate with a 6 ns time constant at ss
xlat_nn reset_n set_n pair_n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xlat_np
xlat_pp set_n reset_n avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt minimum L, sees no VDS in reset
xlat_pn reset_n set_n avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matched to xlat_pp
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
xsr_qpa sr_q reset avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, lvt for the q rise at ss, on in power-down
xsr_qpb q q_n sr_q avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, standard since it is the one off in power-down
xsr_bna q_n set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_bnb q_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsr_bpa sr_b set avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xsr_qpa
xsr_bpb q_n q sr_b avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to xsr_qpb

* RETIMING DELAY
* The strobe waits for the slowest 1 mV decision and for the master's setup, and both follow the
* transistors, so the delay is built from transistors and gate capacitance alone. The loaded inverters
* slow down from ff to ss faster than the decision does and the long-channel ramp more slowly, and
* their shares were chosen so that the strobe follows the decision and master at every corner.
xdly1_n delay_1 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the load sets the delay
xdly1_p delay_1 clock avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdly1_c vss delay_1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 50 fF of gate, which has no passive corner
xdly2_n delay_2 delay_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdly2_p delay_2 delay_1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its rise is the slow edge at ss
xdly2_c vss delay_2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2.4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matched to xdly1_c
xramp_n ramp delay_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel changes least over the corners
xramp_p ramp delay_2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the ramp while the clock is low, on in power-down
xramp_c vss ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 17 fF of gate
xslow_n late ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 limits crowbar on the slow ramp
xslow_p late ramp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt trips near mid-rail at ss, long L for ff leakage
xstb_nn strobe_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sharpens the edge
xstb_np strobe_n late avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sharpens the edge, on in power-down
xstb_pn strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight flip-flop gates
xstb_pp strobe strobe_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives eight flip-flop gates, off in power-down

* RETIMING FLIP-FLOP
* One master on q and two slaves, so that d and d_n come from one decision. Two flip-flops on q
* and q_n could capture a late decision differently, since q_n moves one gate after q, and leave
* both DAC halves on one reference for a clock. Each slave reads a master node driven by an
* inverter of the same size, so both switch alike.

* master, transparent while strobe is low
xd_ms_tn d_master strobe_n q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum transmission gate
xd_ms_tp d_master strobe q avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, a standard PMOS barely passes a high q at ss
xd_ms_in d_master_n d_master vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the slave pass gate
xd_ms_ip d_master_n d_master avdd avdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ standard PMOS is near threshold at ss, wide for mismatch of the d edge
xd_ms_fn d_master d_master_n d_ms_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xd_ms_fnc d_ms_fn strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xd_ms_fp d_master d_master_n d_ms_fp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xd_ms_fpc d_ms_fp strobe_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xd_mb_n d_master_b d_master_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of xd_ms_in, drives the d_n slave's pass gate
xd_mb_p d_master_b d_master_n avdd avdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ copy of xd_ms_ip
xd_mb_ln vss d_master_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ gate load, matches what xd_mb_n adds to d_master_n
xd_mb_lp avdd d_master_b avdd avdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ gate load, matches xd_mb_p
xdn_ms_tn q_n strobe_n q_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy, loads q_n as the master loads q
xdn_ms_tp q_n strobe q_n avdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, matched to xd_ms_tp

* d slave, transparent while strobe is high
xd_sl_tn d_slave strobe d_master_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the falling slave edge
xd_sl_tp d_slave strobe_n d_master_n avdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ passes the rising slave edge, wide for mismatch at ss
xd_sl_in d_slave_n d_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd_sl_ip d_slave_n d_slave avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd_sl_fn d_slave d_slave_n d_sl_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xd_sl_fnc d_sl_fn strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock
xd_sl_fp d_slave d_slave_n d_sl_fp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xd_sl_fpc d_sl_fp strobe avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper clock

* d_n slave, a copy of the d slave on the buffered master node
xdn_sl_tn d_n_slave strobe d_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xd_sl_tn
xdn_sl_tp d_n_slave strobe_n d_master_b avdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matched to xd_sl_tp
xdn_sl_in d_n_slave_n d_n_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_in
xdn_sl_ip d_n_slave_n d_n_slave avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_ip
xdn_sl_fn d_n_slave d_n_slave_n dn_sl_fn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_fn
xdn_sl_fnc dn_sl_fn strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_fnc
xdn_sl_fp d_n_slave d_n_slave_n dn_sl_fp avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_fp
xdn_sl_fpc dn_sl_fp strobe avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xd_sl_fpc

* START-UP STATE
* Both slaves are cleared while CMP_EN is low, so that d and d_n are complementary from the
* first strobe on. Each slave node carries one reset drain, active or dummy, to keep the pair alike.
xhold_n hold cmp_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_p hold cmp_en avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate at DVDD in operation, off
xd_rst d_slave_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d low, outruns xd_sl_ip
xd_rst_dummy d_slave vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xdn_rst
xdn_rst d_n_slave hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ d_n high
xdn_rst_dummy d_n_slave_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xd_rst

* OUTPUT BUFFERS
xout_dn d d_slave vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ DAC and level shifter inputs, about 25 fF
xout_dp d d_slave avdd avdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ balances xout_dn at ss, wide for mismatch
xout_bn d_n d_n_slave vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to xout_dn
xout_bp d_n d_n_slave avdd avdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matched to xout_dp

* LEVEL SHIFTER DUMMY
* The level shifter hangs on d only. A copy of its input inverter on d_n gives both outputs one load.
xdum_n d_n_dummy d_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the level shifter's xinv_n
xdum_p d_n_dummy d_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to the level shifter's xinv_p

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
cw_hold hold vss 2f $ wire estimate
cw_delay_1 delay_1 vss 1f $ wire estimate
cw_delay_2 delay_2 vss 1f $ wire estimate
cw_ramp ramp vss 2f $ wire estimate
cw_late late vss 1f $ wire estimate
cw_strobe strobe vss 3f $ wire estimate
cw_strobe_n strobe_n vss 3f $ wire estimate
cw_d d vss 5f $ wire estimate
cw_d_n d_n vss 5f $ wire estimate
cw_d_n_dummy d_n_dummy vss 1f $ as the level shifter's a_n
.ends comparator
