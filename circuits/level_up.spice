.subckt level_up a y avdd dvdd vss

* INPUT INVERTERS
* a sees one minimum inverter, which the comparator copies on d_n so that both DAC halves see one load.
xinv_n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load
xinv_p a_n a avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 keeps ff leakage low
xbuf_n a_buf a_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives xpull_a only
xbuf_p a_buf a_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 keeps ff leakage low

* CROSS-COUPLED STAGE
* Pull-downs see only AVDD on their gates, so the DVDD loads are kept weak to let them win at 1.95 V.
xpull_a shift_n a_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wins against xload_a at low AVDD
xpull_b shift a_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpull_a
xload_a shift_n shift dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load, long L
xload_b shift shift_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xload_a

* OUTPUT
xout_n y shift_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one flip-flop input
xout_p y shift_n dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one flip-flop input

* WIRE ESTIMATES
cw_a_n a_n vss 1f $ wire estimate
cw_a_buf a_buf vss 1f $ wire estimate
cw_shift shift vss 1f $ wire estimate
cw_shift_n shift_n vss 1f $ wire estimate
cw_y y vss 3f $ wire estimate
.ends level_up
