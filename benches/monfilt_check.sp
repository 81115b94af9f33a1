* monitor filter and ladder check
.include header.spice
.include cells.spice

* filter and ladder, the clock input from a level that steps by 12 mV (one point) at 100 ns
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclk clk 0 dc {0.45*vdd} ac 1 pwl(0 {0.45*vdd} 100n {0.45*vdd} 100.1n {0.45*vdd+0.01*vdd})
xf vdd 0 en clk avg_lo ref_lo avg_hi ref_hi monfilt

* comparator inputs: about 15 fF of gate each
cg1 avg_lo 0 15f
cg2 ref_lo 0 15f
cg3 avg_hi 0 15f
cg4 ref_hi 0 15f

.control
echo "monfilt_check: figures from the schematic"

* taps and ladder power with EN high
op
let tap_lo_error_mv = (v(xf.tap_lo) - 0.45*v(vdd))*1000
let tap_hi_error_mv = (v(xf.tap_hi) - 0.55*v(vdd))*1000
let ladder_power_uw = -i(vdd)*v(vdd)*1e6
print tap_lo_error_mv tap_hi_error_mv ladder_power_uw

* input capacitance at 500 MHz
ac lin 1 500meg 500meg
let input_cap_ff = abs(imag(i(vclk)))/(2*pi*500e6)*1e15
print input_cap_ff

* settling of a one-point step at the comparator's input
tran 0.5n 2.1u
meas tran t63 when v(avg_lo)={0.45*vdd+0.632*0.01*vdd} rise=1
meas tran t99 when v(avg_lo)={0.45*vdd+0.99*0.01*vdd} rise=1
let settle63_ns = (t63 - 100e-9)*1e9
let settle99_ns = (t99 - 100e-9)*1e9
print settle63_ns settle99_ns

* supply current with EN low: leakage only
alter ven dc 0
op
let off_current_na = -i(vdd)*1e9
print off_current_na
.endc
.end
