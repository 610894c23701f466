.subckt bench_ibias out rail vss
* Bench PMOS mirror on its own rail, 2 uA into the macro
iref ref vss 2u
xref ref ref rail rail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout out ref rail rail sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_ibias

.subckt bench_source out level
* Driver with a real output impedance
rout level out 100
cout out 0 1p
.ends bench_source
