* output buffer check
.include header.spice
.include cells.spice

* supplies: the buffer's own, and one for the source and loads
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* 500 MHz, 50 % at vdd/2, 60 ps edges, through a copy of the oscillator's
* output inverter (Wn 1.5 um, Wp 3.8 um) and its 3 fF of wire. A ring's own
* duty cycle is not 50 %, so the oscillator itself is not used here.
vsrc src 0 pulse(0 {vdd} 1n 60p 60p 940p 2n)
rsrc src gate 100
xpo in gate aux aux sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u
xno in gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
cw_in in 0 3f

vsense in in_buf 0
xbuf vdd 0 in_buf out outbuf

* 200 fF forwarded-clock load, the monitor's filter and 5 fF of wire
cload out 0 200f
xmon aux 0 aux out mon_avg_lo mon_ref_lo mon_avg_hi mon_ref_hi monfilt
cw_out out 0 5f

.tran 10p 50n

* edges at CLK_OUT, 10 to 90 %
.meas tran e_rise trig v(out) val={0.1*vdd} rise=10 targ v(out) val={0.9*vdd} rise=10
.meas tran e_fall trig v(out) val={0.9*vdd} fall=10 targ v(out) val={0.1*vdd} fall=10
.meas tran rise_ps param='e_rise*1e12'
.meas tran fall_ps param='e_fall*1e12'

* delay through the buffer at vdd/2
.meas tran t_out_fall trig v(in) val={vdd/2} fall=10 targ v(out) val={vdd/2} fall=10
.meas tran t_out_rise trig v(in) val={vdd/2} rise=10 targ v(out) val={vdd/2} rise=10
.meas tran delay_out_fall_ps param='t_out_fall*1e12'
.meas tran delay_out_rise_ps param='t_out_rise*1e12'

* input charge over one rising edge at IN
.meas tran q_in integ i(vsense) from=19.9n to=20.9n
.meas tran cin_ff param='q_in/vdd*1e15'

* power over 20 cycles, and beyond the 200 fF load's C V^2 f
.meas tran i_avg avg i(vdd) from=10n to=50n
.meas tran power_uw param='-i_avg*vdd*1e6'
.meas tran power_beyond_load_uw param='power_uw - 200e-15*vdd*vdd*500e6*1e6'

.control
echo "outbuf_check: figures from the schematic"
run
meas tran vdd_level find v(vdd) at=1e-9
let half = vdd_level/2

* duty at vdd/2 over 20 cycles from 8 ns, at IN and at CLK_OUT
let start = 8e-9
meas tran in_first when v(in)=$&half rise=1 td=$&start
meas tran out_first when v(out)=$&half rise=1 td=$&start
let in_after = in_first + 1e-12
let out_after = out_first + 1e-12
let in_high = 0
let out_high = 0
let k = 0
dowhile k < 20
  let k = k + 1
  meas tran in_r when v(in)=$&half rise=$&k td=$&start
  meas tran in_f when v(in)=$&half fall=$&k td=$&in_after
  meas tran out_r when v(out)=$&half rise=$&k td=$&start
  meas tran out_f when v(out)=$&half fall=$&k td=$&out_after
  let in_high = in_high + in_f - in_r
  let out_high = out_high + out_f - out_r
end
meas tran in_last when v(in)=$&half rise=21 td=$&start
meas tran out_last when v(out)=$&half rise=21 td=$&start
let duty_in_pct = 100*in_high/(in_last - in_first)
let duty_pct = 100*out_high/(out_last - out_first)
let duty_shift_pct = duty_pct - duty_in_pct
echo "duty_in_pct = $&duty_in_pct"
echo "duty_pct = $&duty_pct"
echo "duty_shift_pct = $&duty_shift_pct"
.endc
.end
