* behavioural stand-ins of the blocks
*
* Used only to close the loop before each block's transistors were swapped in.
* Parameters: ratio, fmid (Hz at vmid), kvco (Hz/V), vmid, icp (A).

.subckt refbuf VDD VSS IN REF REF_CLK EN
Bref r0 VSS v = 0.6 * (1 + tanh(40 * (v(IN) - 0.6)))
Rref r0 REF 1k
Cref REF VSS 20f
Rclk r0 REF_CLK 1k
Cclk REF_CLK VSS 20f
.ends refbuf

.subckt pfd VDD VSS REF FB UP UPB DN DNB
aadc [REF FB] [dref dfb] pfd_adc
apull one pfd_high
aup one dref NULL reset dup dupb pfd_flop
adn one dfb NULL reset ddn ddnb pfd_flop
aand [dup ddn] reset pfd_and
adac [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
.model pfd_adc adc_bridge(in_low=0.6 in_high=0.6)
.model pfd_high d_pullup
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
* The reset path delay sets the overlap of UP and DN: 100 ps
.model pfd_and d_and(rise_delay=100p fall_delay=10p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends pfd

.subckt cp VDD VSS UP UPB DN DNB ICP0 ICP1 PRESET IREF OUT
Bcp VSS OUT i = icp * (0.5 * (1 + tanh(20 * (v(UP) - 0.6))) - 0.5 * (1 + tanh(20 * (v(DN) - 0.6)))) * 0.5 * (1 - tanh(20 * (v(PRESET) - 0.6)))
Riref VDD IREF 100k
.ends cp

.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET
aosc VCTRL dout vco_osc
adac [dout] [OUT] vco_dac
.model vco_osc d_osc(cntl_array=[0 1.2] freq_array=[{fmid - kvco * vmid} {fmid + kvco * (1.2 - vmid)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends vco

.subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN
aadc [IN] [din] div_adc
adiv din dfb div_ratio
acnt din dcnt div_two
adac [dfb dfb dcnt] [FB FB_CLK CNT_CLK] div_dac
.model div_adc adc_bridge(in_low=0.6 in_high=0.6)
.model div_ratio d_fdiv(div_factor={ratio} high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.model div_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends div

.subckt bias VDD VSS EN IREF
Ibias IREF VSS 4.375u
.ends bias

.subckt outbuf VDD VSS IN OUT
Bout o0 VSS v = 0.6 * (1 + tanh(40 * (v(IN) - 0.6)))
Rout o0 OUT 100
.ends outbuf

.subckt lpf VDD VSS VCTRL PRESET EN
R1 VCTRL C1 13.5k
C1 C1 VSS 32p
C2 VCTRL VSS 0.8p
Bmid mid VSS v = 0.6
Sv mid VCTRL PRESET VSS lpf_switch
Sc mid C1 PRESET VSS lpf_switch
.model lpf_switch sw(vt=0.6 vh=0.05 ron=2k roff=1e12)
.ends lpf
