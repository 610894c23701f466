STEDRA comparator with retiming, DAC and level shifter loads
.param tedge=1n

* SUPPLIES AND REFERENCES
* Separate AVDD sources split the comparator current from the DAC drivers and level shifter.
vavdd avdd 0 {vdd}
vavdd_dac avdd_dac 0 {vdd}
vavdd_ls avdd_ls 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.25
vsum sum 0 0.55

* INPUTS
* Integrator output model: 10 kOhm and 300 fF per side. The difference alternates sign every clock,
* 1 mV for cycles 1 to 4 and 100 mV for cycles 5 to 9, and changes in the middle of each reset phase.
* vtrip_p and vtrip_n move the whole pattern to the comparator's own trip point (see TRIP POINT).
vinp inp_pattern 0 pwl(0 0.5505 150n 0.5505 151n 0.5495 250n 0.5495 251n 0.5505 350n 0.5505 351n 0.5495
+ 450n 0.5495 451n 0.60 550n 0.60 551n 0.50 650n 0.50 651n 0.60 750n 0.60 751n 0.50 850n 0.50 851n 0.60
+ 950n 0.60 951n 0.55)
vinn inn_pattern 0 pwl(0 0.5495 150n 0.5495 151n 0.5505 250n 0.5505 251n 0.5495 350n 0.5495 351n 0.5505
+ 450n 0.5505 451n 0.50 550n 0.50 551n 0.60 650n 0.60 651n 0.50 750n 0.50 751n 0.60 850n 0.60 851n 0.50
+ 950n 0.50 951n 0.55)
vtrip_p inp_src inp_pattern 0
vtrip_n inn_src inn_pattern 0
rinp inp_src inp 10k
rinn inn_src inn 10k
cinp inp 0 300f
cinn inn 0 300f

* CLOCK AND ENABLE
* CMP_EN falls after cycle 9 while CLK keeps running, so the end of the run is power-down.
vclk clk_src 0 pulse(0 {dvdd} 100n {tedge} {tedge} {50n-tedge} 100n)
vcmp_en en_src 0 pulse(0 {dvdd} 50n {tedge} {tedge} 930n 2u)
vcmp_en_n en_n_src 0 pulse({dvdd} 0 50n {tedge} {tedge} 930n 2u)
rclk clk_src clk 100
rcmp_en en_src cmp_en 100
rcmp_en_n en_n_src cmp_en_n 100

* DEVICE UNDER TEST
xcmp inp inn clk cmp_en d d_n avdd 0 comparator

* DAC2 LOAD
* 2.35 Mohm as eight strips, so that its substrate capacitance is spread as on silicon
.subckt rd2_chain a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr2 n1 n2 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr3 n2 n3 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr4 n3 n4 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr5 n4 n5 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr6 n5 n6 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr7 n6 n7 sub sky130_fd_pr__res_high_po w=0.35 l=294
xr8 n7 b sub sky130_fd_pr__res_high_po w=0.35 l=294
.ends rd2_chain

* NEXT STAGES
xdac d d_n cmp_en cmp_en_n vrefp vrefn o1p o1n o2p o2n avdd_dac 0 dac
xrd1p o1p sum 0 sky130_fd_pr__res_high_po w=1 l=615
xrd1n o1n sum 0 sky130_fd_pr__res_high_po w=1 l=615
xrd2p o2p sum 0 rd2_chain
xrd2n o2n sum 0 rd2_chain
xlevel d dout avdd_ls dvdd 0 level_up
cdout dout 0 2f $ flip-flop D input

.control
set num_threads=1
option reltol=1e-4 abstol=1e-13
save clk inp inn d d_n dout dvdd o1p o1n o2p o2n xcmp.clock xcmp.q xcmp.strobe i(vavdd) i(vavdd_dac) i(vavdd_ls) i(vdvdd) avdd

* TRIP POINT
* A mismatch sample can hold several mV of offset, and the 1 mV clocks would then never toggle. The
* pattern is therefore first shifted by bisection on the first decision, which sees +1 mV, to within
* 0.1 mV of the shift that cancels the offset. An offset beyond about 50 mV leaves the 1 mV clocks
* without a toggle, and the windowed measures below then fail the run.
let shift_low = -51.2m
let shift_high = 51.2m
repeat 10
  let shift = (shift_low + shift_high) / 2
  let half_shift = shift / 2
  let minus_half_shift = -half_shift
  alter vtrip_p dc = $&half_shift
  alter vtrip_n dc = $&minus_half_shift
  tran 10p 145n 0 0.2n
  let first_q = v(xcmp.q)[length(v(xcmp.q)) - 1]
  let first_avdd = v(avdd)[length(v(avdd)) - 1]
  if first_q > first_avdd / 2
    let shift_high = shift
  else
    let shift_low = shift
  end
  destroy all
end
let trip = (shift_low + shift_high) / 2 + 1m
let half_trip = trip / 2
let minus_half_trip = -half_trip
alter vtrip_p dc = $&half_trip
alter vtrip_n dc = $&minus_half_trip
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"

tran 10p 1.5u 0 0.2n
let vhalf = v(avdd)[0] / 2
let dhalf = v(dvdd)[0] / 2

* DECISION TIME AT 1 MV
meas tran tc3 when v(xcmp.clock)=$&vhalf rise=1 td=290n
meas tran tq3 when v(xcmp.q)=$&vhalf rise=1 from=290n to=350n
meas tran tc4 when v(xcmp.clock)=$&vhalf rise=1 td=390n
meas tran tq4 when v(xcmp.q)=$&vhalf fall=1 from=390n to=450n
let decision_rise_ns = (tq3 - tc3) * 1e9
let decision_fall_ns = (tq4 - tc4) * 1e9
let decision_ns = max(decision_rise_ns, decision_fall_ns)
echo "decision_rise_ns = $&decision_rise_ns"
echo "decision_fall_ns = $&decision_fall_ns"
echo "decision_ns = $&decision_ns"

* RETIMED EDGE
meas tran td3 when v(d)=$&vhalf rise=1 from=290n to=350n
meas tran td4 when v(d)=$&vhalf fall=1 from=390n to=450n
meas tran tc5 when v(xcmp.clock)=$&vhalf rise=1 td=490n
meas tran td5 when v(d)=$&vhalf rise=1 td=490n
meas tran tc6 when v(xcmp.clock)=$&vhalf rise=1 td=590n
meas tran td6 when v(d)=$&vhalf fall=1 td=590n
let retime_ns = max(td3 - tc3, td4 - tc4) * 1e9
let retime_large_ns = max(td5 - tc5, td6 - tc6) * 1e9
let retime_spread_ps = abs(retime_ns - retime_large_ns) * 1e3
let strobe_margin_ns = retime_ns - decision_ns
echo "retime_ns = $&retime_ns"
echo "retime_large_ns = $&retime_large_ns"
echo "retime_spread_ps = $&retime_spread_ps"
echo "strobe_margin_ns = $&strobe_margin_ns"

* LOOP DELAY, CLK PIN TO DAC1 OUTPUT
meas tran tk3 when v(clk)=$&dhalf rise=1 td=290n
meas tran to3 when v(o1p)=0.55 fall=1 td=290n
meas tran tk4 when v(clk)=$&dhalf rise=1 td=390n
meas tran to4 when v(o1p)=0.55 rise=1 td=390n
let loop_delay_ns = max(to3 - tk3, to4 - tk4) * 1e9
echo "loop_delay_ns = $&loop_delay_ns"

* DAC EDGES
* Clocks 5 to 9 carry 100 mV, so that the toggling survives a comparator offset in a mismatch
* sample, and clock 5 only sets the state. Each output is timed at the midpoint of its own settled
* levels, so that a level difference between outputs does not bias its edges. d rises at clocks 7 and 9.
meas tran tk6 when v(clk)=$&dhalf rise=1 td=590n
meas tran tk7 when v(clk)=$&dhalf rise=1 td=690n
meas tran tk8 when v(clk)=$&dhalf rise=1 td=790n
meas tran tk9 when v(clk)=$&dhalf rise=1 td=890n
meas tran o1p_low find v(o1p) at=795n
meas tran o1p_high find v(o1p) at=895n
meas tran o1n_high find v(o1n) at=795n
meas tran o1n_low find v(o1n) at=895n
meas tran o2p_low find v(o2p) at=795n
meas tran o2p_high find v(o2p) at=895n
meas tran o2n_high find v(o2n) at=795n
meas tran o2n_low find v(o2n) at=895n
let o1p_mid = (o1p_low + o1p_high) / 2
let o1n_mid = (o1n_low + o1n_high) / 2
let o2p_mid = (o2p_low + o2p_high) / 2
let o2n_mid = (o2n_low + o2n_high) / 2

meas tran e1p6 when v(o1p)=$&o1p_mid rise=1 td=590n
meas tran e1p7 when v(o1p)=$&o1p_mid fall=1 td=690n
meas tran e1p8 when v(o1p)=$&o1p_mid rise=1 td=790n
meas tran e1p9 when v(o1p)=$&o1p_mid fall=1 td=890n
meas tran e1n6 when v(o1n)=$&o1n_mid fall=1 td=590n
meas tran e1n7 when v(o1n)=$&o1n_mid rise=1 td=690n
meas tran e1n8 when v(o1n)=$&o1n_mid fall=1 td=790n
meas tran e1n9 when v(o1n)=$&o1n_mid rise=1 td=890n
meas tran e2p6 when v(o2p)=$&o2p_mid rise=1 td=590n
meas tran e2p7 when v(o2p)=$&o2p_mid fall=1 td=690n
meas tran e2p8 when v(o2p)=$&o2p_mid rise=1 td=790n
meas tran e2p9 when v(o2p)=$&o2p_mid fall=1 td=890n
meas tran e2n6 when v(o2n)=$&o2n_mid fall=1 td=590n
meas tran e2n7 when v(o2n)=$&o2n_mid rise=1 td=690n
meas tran e2n8 when v(o2n)=$&o2n_mid fall=1 td=790n
meas tran e2n9 when v(o2n)=$&o2n_mid rise=1 td=890n

let dac1_p_rise_ns = ((e1p6 - tk6) + (e1p8 - tk8)) / 2 * 1e9
let dac1_p_fall_ns = ((e1p7 - tk7) + (e1p9 - tk9)) / 2 * 1e9
let dac1_n_rise_ns = ((e1n7 - tk7) + (e1n9 - tk9)) / 2 * 1e9
let dac1_n_fall_ns = ((e1n6 - tk6) + (e1n8 - tk8)) / 2 * 1e9
let dac2_p_rise_ns = ((e2p6 - tk6) + (e2p8 - tk8)) / 2 * 1e9
let dac2_p_fall_ns = ((e2p7 - tk7) + (e2p9 - tk9)) / 2 * 1e9
let dac2_n_rise_ns = ((e2n7 - tk7) + (e2n9 - tk9)) / 2 * 1e9
let dac2_n_fall_ns = ((e2n6 - tk6) + (e2n8 - tk8)) / 2 * 1e9
let dac1_mean_ns = (dac1_p_rise_ns + dac1_p_fall_ns + dac1_n_rise_ns + dac1_n_fall_ns) / 4
echo "dac1_p_rise_ns = $&dac1_p_rise_ns"
echo "dac1_p_fall_ns = $&dac1_p_fall_ns"
echo "dac1_n_rise_ns = $&dac1_n_rise_ns"
echo "dac1_n_fall_ns = $&dac1_n_fall_ns"
echo "dac2_p_rise_ns = $&dac2_p_rise_ns"
echo "dac2_p_fall_ns = $&dac2_p_fall_ns"
echo "dac2_n_rise_ns = $&dac2_n_rise_ns"
echo "dac2_n_fall_ns = $&dac2_n_fall_ns"
echo "dac1_mean_ns = $&dac1_mean_ns"

* asymmetry
* (P rise - P fall) - (N rise - N fall) is, for one pair of clocks, the change from the first
* clock to the second in the sum of the two halves' delays. The worse of pairs 6-7 and 8-9 counts.
let sum1_6 = e1p6 + e1n6 - 2 * tk6
let sum1_7 = e1p7 + e1n7 - 2 * tk7
let sum1_8 = e1p8 + e1n8 - 2 * tk8
let sum1_9 = e1p9 + e1n9 - 2 * tk9
let sum2_6 = e2p6 + e2n6 - 2 * tk6
let sum2_7 = e2p7 + e2n7 - 2 * tk7
let sum2_8 = e2p8 + e2n8 - 2 * tk8
let sum2_9 = e2p9 + e2n9 - 2 * tk9
let asymmetry1 = max(abs(sum1_7 - sum1_6), abs(sum1_9 - sum1_8))
let asymmetry2 = max(abs(sum2_7 - sum2_6), abs(sum2_9 - sum2_8))
let dac_edge_asymmetry_ns = max(asymmetry1, asymmetry2) * 1e9
echo "dac_edge_asymmetry_ns = $&dac_edge_asymmetry_ns"

* LEVEL SHIFTER
meas tran ty3 when v(dout)=$&dhalf rise=1 td=290n
meas tran ty4 when v(dout)=$&dhalf fall=1 td=390n
let shift_ns = max(ty3 - td3, ty4 - td4) * 1e9
meas tran dout_high find v(dout) at=380n
meas tran dout_low find v(dout) at=480n
echo "shift_ns = $&shift_ns"

* DEC MARGIN TO THE CLK FALLING EDGE
* The sequencer registers DEC on the falling edge, 50 ns after the rising one.
meas tran tf3 when v(clk)=$&dhalf fall=1 td=290n
meas tran tf4 when v(clk)=$&dhalf fall=1 td=390n
let dec_margin_ns = min(tf3 - ty3, tf4 - ty4) * 1e9
echo "dec_margin_ns = $&dec_margin_ns"
echo "dout_high_v = $&dout_high"
echo "dout_low_v = $&dout_low"

* KICKBACK ON THE INPUT
meas tran kick_max max v(inp) from=300n to=340n
meas tran kick_min min v(inp) from=300n to=340n
let kickback_mv = (kick_max - kick_min) * 1e3
echo "kickback_mv = $&kickback_mv"

* ACTIVE CURRENT, FOUR CLOCKS AT 1 MV
meas tran icmp avg i(vavdd) from=100n to=500n
meas tran idac avg i(vavdd_dac) from=100n to=500n
meas tran ils avg i(vavdd_ls) from=100n to=500n
meas tran idv avg i(vdvdd) from=100n to=500n
let iavdd_ua = -icmp * 1e6
let iavdd_dac_ua = -idac * 1e6
let iavdd_ls_ua = -ils * 1e6
let idvdd_ls_ua = -idv * 1e6
echo "iavdd_ua = $&iavdd_ua"
echo "iavdd_dac_ua = $&iavdd_dac_ua"
echo "iavdd_ls_ua = $&iavdd_ls_ua"
echo "idvdd_ls_ua = $&idvdd_ls_ua"

* POWER-DOWN CURRENT, CLK RUNNING
* Averaged over whole clock periods so that the CLK feedthrough cancels.
meas tran pcmp avg i(vavdd) from=1.2u to=1.5u
meas tran pdac avg i(vavdd_dac) from=1.2u to=1.5u
meas tran pls avg i(vavdd_ls) from=1.2u to=1.5u
let ipd_na = -(pcmp + pdac + pls) * 1e9
let ipd_cmp_na = -pcmp * 1e9
echo "ipd_na = $&ipd_na"
echo "ipd_cmp_na = $&ipd_cmp_na"
.endc
.end
