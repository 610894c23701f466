* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrail rail 0 1.8
xbias ibias_src rail 0 bench_ibias
vmibias ibias_src ibias 0
vvrefp vrefp_src 0 0.85
vvrefn vrefn_src 0 0.25
vvcm vcm_src 0 0.55
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
rvcm vcm_src vcm 1k

* INPUT, +0.5 FS is 0.3 V differential
vinp inp_level 0 0.70
vinn inn_level 0 0.40
xsrcp inp inp_level bench_source
xsrcn inn inn_level bench_source

* CLOCK AND POWER-DOWN
* PD is released at 0.333 us, a third into a clock period, since it is asynchronous
vclk clk_src 0 pulse(0 {dvdd} 0 1n 1n 49n 100n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {dvdd} 333n {dvdd} 334n 0)
rpd pd_src pd 50

* MACRO
xdut inp inn vrefp vrefn vcm ibias clk pd dout ready avdd dvdd 0 stedra
cdout dout 0 20f
cready ready 0 20f
