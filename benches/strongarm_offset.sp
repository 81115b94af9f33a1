* StrongARM comparator check
.include header.spice
.include cells.spice

* the comparator alone, its inputs from levels near the 45 % tap, clocked as REF_CLK
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
.param cm={0.45*vdd}
vn inn 0 {cm}

* 160 decisions from 8 mV below to 8 mV above INN, 0.1 mV apart
vp inp 0 pwl(0 {cm-0.008} 3.205u {cm+0.008})
xramp vdd 0 en clk inp inn out strongarm
cout out 0 10f

* a second copy decides 50 uV above and below its trip in turn, for the decision time; the trip is set
* once the first run has found it
vq inq 0 pulse({cm-50u} {cm+50u} 0 100p 100p 19.9n 40n)
xtime vdd 0 en clk inq inn outq strongarm
coutq outq 0 10f

.option method=trap
.control
echo "strongarm_offset: figures from the schematic"
tran 0.2n 3.205u
let half = v(vdd)[0]/2
meas tran t_trip when v(out)=$&half rise=1 td=6n
let offset_mv = (-0.008 + t_trip/3.205e-6*0.016)*1000
print offset_mv
meas tran i_avg avg i(vdd) from=5n to=3.005u
let power_uw = -i_avg*v(vdd)[0]/2*1e6
print power_uw
let trip = v(inn)[0] + offset_mv/1000
let below = trip - 50e-6
let above = trip + 50e-6
alter @vq[pulse] = [ $&below $&above 0 100p 100p 19.9n 40n ]
tran 20p 90n
let half = v(vdd)[0]/2
meas tran t_up when v(outq)=$&half rise=1 td=40n
meas tran t_down when v(outq)=$&half fall=1 td=60n
let decision_up_ns = (t_up - 45.05e-9)*1e9
let decision_down_ns = (t_down - 65.05e-9)*1e9
print decision_up_ns decision_down_ns
.endc
.end
