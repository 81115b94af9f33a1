* bias check
.include header.spice
.include cells.spice

* IREF of each copy sinks from the pump's input diode, with the pump's
* switches open, code 01 and the output held at mid-supply

* enable rising at 2 us with the supply up
vdd vdd 0 {vdd}
vaux aux 0 {vdd}
ven en 0 pwl(0 0 2u 0 2.0001u {vdd})
xb vdd 0 en iref bias
vm ip iref 0
vmid mid 0 {vdd/2}
xcp aux 0 0 aux 0 aux aux 0 0 ip mid cp

* supply ramp of 1 us from 0.5 us, enable tied high
vramp vr 0 pwl(0 0 0.5u 0 1.5u {vdd})
xb2 vr 0 vr iref2 bias
vm2 ip2 iref2 0
xcp2 vr 0 0 vr 0 vr vr 0 0 ip2 mid cp

* output held by a source, for the sweep over IREF
vx iref3 0 0.65
xb3 aux 0 aux iref3 bias

* the filter's 25 k resistor: four legs of 4 um x 102 um
vr25 r25 0 1
xr1 r25 ra 0 rppd w=4u l=102u b=0
xr2 ra rb 0 rppd w=4u l=102u b=0
xr3 rb rc 0 rppd w=4u l=102u b=0
xr4 rc 0 0 rppd w=4u l=102u b=0

.control
echo "bias_check: figures from the schematic"

* Integrate with gear here. Trap leaves a slowly decaying error of about 1 %
* on the sink current after IREF slews 0.4 V into the pump's decoupling
* capacitor, and the settling time would read that error as the bias's own.
option method=gear
tran 1n 6u

* current and pin voltage after start-up, off-state current before it
meas tran iout avg i(vm) from=5u to=6u
meas tran v_iref avg v(iref) from=5u to=6u
meas tran ioff avg i(vm) from=1.5u to=1.9u
meas tran ivdd avg i(vdd) from=5u to=6u
meas tran ivdd_off avg i(vdd) from=1.5u to=1.9u
meas tran ipeak max i(vm) from=2u to=6u
meas tran vdd_level find v(vdd) at=1u
meas tran r25_current find i(vr25) at=5u

* start-up: first reaching 99 % of the final current, from enable and from the ramp's start
let target = 0.99*iout
meas tran t_en when i(vm)=$&target cross=1 td=2u
meas tran iout2 avg i(vm2) from=5u to=6u
let target2 = 0.99*iout2
meas tran t_ramp when i(vm2)=$&target2 cross=1 td=0.5u

let iout_ua = iout*1e6
* ratio to the typical Iunit of 4.375 uA
let iout_ratio = iout/4.375e-6
let iout_off_na = ioff*1e9
let iout_ramp_ua = iout2*1e6
let r25_kohm = -1/r25_current/1000
let iout_r_mv = iout*r25_kohm*1e6
let startup_en_us = (t_en - 2e-6)*1e6
let startup_ramp_us = (t_ramp - 0.5e-6)*1e6

* settling: the last time step outside 1 % of the final current
let outside = abs(i(vm)/iout - 1) gt 0.01
let settle_en_us = (vecmax(time*outside*(time gt 2e-6)) - 2e-6)*1e6
let outside2 = abs(i(vm2)/iout2 - 1) gt 0.01
let settle_ramp_us = (vecmax(time*outside2) - 0.5e-6)*1e6
let power_uw = -ivdd*vdd_level*1e6
let power_off_nw = -ivdd_off*vdd_level*1e9
let overshoot_pct = 100*(ipeak/iout - 1)
let power_with_iref_uw = power_uw + iout*vdd_level*1e6
let iref_v = v_iref

echo "iout_ua = $&iout_ua"
echo "iout_ratio = $&iout_ratio"
echo "iref_v = $&iref_v"
echo "r25_kohm = $&r25_kohm"
echo "iout_r_mv = $&iout_r_mv"
echo "iout_off_na = $&iout_off_na"
echo "startup_en_us = $&startup_en_us"
echo "iout_ramp_ua = $&iout_ramp_ua"
echo "startup_ramp_us = $&startup_ramp_us"
echo "settle_en_us = $&settle_en_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "power_uw = $&power_uw"
echo "power_with_iref_uw = $&power_with_iref_uw"
echo "power_off_nw = $&power_off_nw"
echo "overshoot_pct = $&overshoot_pct"

* output against the IREF pin voltage, 0.4 V to vdd
set vtop = "$&vdd_level"
dc vx 0.4 $vtop 0.01
let i3 = -i(vx)
meas dc i_mid find i(vx) at=0.65
let i_mid_pos = -i_mid
let sink_low_pct = 100*(i3[0]/i_mid_pos - 1)
let sink_top_pct = 100*(i3[length(i3)-1]/i_mid_pos - 1)
let sink_spread_pct = 100*(vecmax(i3) - vecmin(i3))/i_mid_pos
echo "sink_low_pct = $&sink_low_pct"
echo "sink_top_pct = $&sink_top_pct"
echo "sink_spread_pct = $&sink_spread_pct"
.endc
.end
