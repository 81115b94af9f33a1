* reference buffer check
.include header.spice
.include cells.spice

* supplies: the buffer's own, and one for the loads
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* 50 MHz reference, 100 ps edges from 10 to 90 %, through 50 ohm
vsrc src 0 pulse(0 {vdd} 2n 125p 125p 9.875n 20n)
rsrc src in_s 50
vsense in_s in 0
xbuf vdd 0 in ref ref_clk vdd refbuf

* the detector on REF, with the top level's 5 fF of wire; its feedback input
* is clocked in step by a third buffer on its own source, as in lock
xpfd vload 0 ref fb up upb dn dnb pfd
cw_ref ref 0 5f
vsrcfb srcfb 0 pulse(0 {vdd} 2n 125p 125p 9.875n 20n)
rsrcfb srcfb infb 50
xbuffb vload 0 infb fb fb_clk vload refbuf
cw_fb fb 0 15f

* logic clock tree stand-in: clock inverter of about 10 fF, with 10 fF of wire
xpc cload ref_clk vload vload sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnc cload ref_clk 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_clk ref_clk 0 10f

* second copy, its logic load doubled to 40 fF, to show the detector's edge stays
vsense2 in_s in2 0
xbuf2 vload 0 in2 ref2 ref_clk2 vload refbuf
xpfd2 vload 0 ref2 fb up2 upb2 dn2 dnb2 pfd
cw_ref2 ref2 0 5f
xpc2 cload2 ref_clk2 vload vload sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnc2 cload2 ref_clk2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_clk2 ref_clk2 0 30f

.tran 5p 62n

* delays from IN at vdd/2
.meas tran t_ref_rise trig v(in) val={vdd/2} rise=2 targ v(ref) val={vdd/2} rise=2
.meas tran t_ref_fall trig v(in) val={vdd/2} fall=2 targ v(ref) val={vdd/2} fall=2
.meas tran t_clk_rise trig v(in) val={vdd/2} rise=2 targ v(ref_clk) val={vdd/2} rise=2
.meas tran t_clk_fall trig v(in) val={vdd/2} fall=2 targ v(ref_clk) val={vdd/2} fall=2
.meas tran ref_rise_delay_ps param='t_ref_rise*1e12'
.meas tran ref_fall_delay_ps param='t_ref_fall*1e12'
.meas tran clk_rise_delay_ps param='t_clk_rise*1e12'
.meas tran clk_fall_delay_ps param='t_clk_fall*1e12'

* output edges, 10 to 90 %
.meas tran e_ref_rise trig v(ref) val={0.1*vdd} rise=2 targ v(ref) val={0.9*vdd} rise=2
.meas tran e_ref_fall trig v(ref) val={0.9*vdd} fall=2 targ v(ref) val={0.1*vdd} fall=2
.meas tran e_clk_rise trig v(ref_clk) val={0.1*vdd} rise=2 targ v(ref_clk) val={0.9*vdd} rise=2
.meas tran e_clk_fall trig v(ref_clk) val={0.9*vdd} fall=2 targ v(ref_clk) val={0.1*vdd} fall=2
.meas tran ref_rise_ps param='e_ref_rise*1e12'
.meas tran ref_fall_ps param='e_ref_fall*1e12'
.meas tran clk_rise_ps param='e_clk_rise*1e12'
.meas tran clk_fall_ps param='e_clk_fall*1e12'

* detector edge against doubled logic load
.meas tran t_ref2_rise trig v(in2) val={vdd/2} rise=2 targ v(ref2) val={vdd/2} rise=2
.meas tran t_ref2_fall trig v(in2) val={vdd/2} fall=2 targ v(ref2) val={vdd/2} fall=2
.meas tran ref_rise_shift_ps param='(t_ref2_rise - t_ref_rise)*1e12'
.meas tran ref_fall_shift_ps param='(t_ref2_fall - t_ref_fall)*1e12'

* input charge over one rising edge
.meas tran q_in integ i(vsense) from=21.5n to=23.5n
.meas tran cin_ff param='q_in/vdd*1e15'

* power over two cycles
.meas tran i_avg avg i(vdd) from=22n to=62n
.meas tran power_uw param='-i_avg*vdd*1e6'

.control
echo "refbuf_check: figures from the schematic"
run
.endc
.end
