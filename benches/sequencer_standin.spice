.subckt sequencer clk pd dec bias_en bias_en_n cm_en cm_en_n int_run int_run_n cmp_en cmp_en_n ready dout dvdd vss
* Diagnostic stand-in for the synthesized sequencer, used by the spectrum_fast bench only.
* The enables are ideal sources at the times that the step table of rtl/sequencer.sv gives for
* that bench's PD, which falls at 333 ns, and CLK, which rises every 100 ns from 0: BIAS_EN at
* 600 ns, CM_EN at 1100 ns, INT_RUN and CMP_EN at 1500 ns and READY at 1900 ns. Each crosses half
* DVDD when the sequencer's cells make it cross at tt (make standin-check), 0.5 to 1.0 ns after
* its CLK edge, the complements later than the enables. PD itself is not read. DOUT is DEC AND
* READY taken on the CLK falling edge by an XSPICE flip-flop, as the sequencer retimes it.
vbias bias_en vss pwl(0 0 600.81n 0 601.01n {dvdd})
vbiasn bias_en_n vss pwl(0 {dvdd} 601.07n {dvdd} 601.27n 0)
vcm cm_en vss pwl(0 0 1100.68n 0 1100.88n {dvdd})
vcmn cm_en_n vss pwl(0 {dvdd} 1101.05n {dvdd} 1101.25n 0)
vrun int_run vss pwl(0 0 1500.68n 0 1500.88n {dvdd})
vrunn int_run_n vss pwl(0 {dvdd} 1500.96n {dvdd} 1501.16n 0)
vcmp cmp_en vss pwl(0 0 1500.88n 0 1501.08n {dvdd})
vcmpn cmp_en_n vss pwl(0 {dvdd} 1501.19n {dvdd} 1501.39n 0)
vready ready vss pwl(0 0 1900.82n 0 1901.02n {dvdd})
cdec dec vss 2f $ about the input of the sequencer's AND gate
aread [clk dec ready] [clk_d dec_d ready_d] standin_adc
agate [dec_d ready_d] gated_d standin_and
aclkn clk_d clkn_d standin_inv
aretime gated_d clkn_d NULL NULL dout_d NULL standin_dff
adrive [dout_d] [dout] standin_dac
.model standin_adc adc_bridge(in_low={dvdd / 2} in_high={dvdd / 2})
.model standin_and d_and(rise_delay=0.1n fall_delay=0.1n)
.model standin_inv d_inverter(rise_delay=0.05n fall_delay=0.05n)
.model standin_dff d_dff(clk_delay=0.3n set_delay=0.1n reset_delay=0.1n ic=0)
.model standin_dac dac_bridge(out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n)
.ends sequencer
