* slip detector on the detector, its reference buffer, divider output stage and pump
.include header.spice
.include cells.spice
.include fb_stage.spice

.csparam supply={vdd}

* supplies: the slip detector alone on vslip, for its power and leakage
vdd vdd 0 {vdd}
vslip vslip 0 {vdd}

* reference, 50 MHz with 100 ps edges (10 to 90 %) through 50 ohm
* The last edge, at 660 ns, stays high for 1 us and then low to the end.
vref rpulse 0 pulse(0 {vdd} 20n 125p 125p 9.875n 20n 32)
vrefstop rsrc rpulse pwl(0 0 660n 0 660.125n {vdd} 1660n {vdd} 1660.125n 0)
rr rsrc rin 50
xrb vdd 0 rin ref rclk vdd refbuf
clogic rclk 0 10f

* feedback lag, stepped cycle by cycle
* Each source in the chain is one run of cycles at a fixed step: 3 cycles in
* lock, then leads of 0.1 and 0.2 ns, 0.5 to 1 ns by 50 ps, 1.5 and 2 ns, then
* the same lags late. The edge 2 ns late, at 662 ns, stops high like the
* reference.
vfb1 f1 0 pulse(0 {vdd} 20n 125p 125p 9.875n 20n 3)
vfb2 f2 f1 pulse(0 {vdd} 79.9n 125p 125p 9.875n 19.9n 2)
vfb3 f3 f2 pulse(0 {vdd} 119.5n 125p 125p 9.875n 19.95n 11)
vfb4 f4 f3 pulse(0 {vdd} 338.5n 125p 125p 9.875n 19.5n 2)
vfb5 f5 f4 pulse(0 {vdd} 380.1n 125p 125p 9.875n 20.1n 2)
vfb6 f6 f5 pulse(0 {vdd} 420.5n 125p 125p 9.875n 20.05n 11)
vfb7 f7 f6 pulse(0 {vdd} 641.5n 125p 125p 9.875n 20.5n 1)
vfbstop fsrc f7 pwl(0 0 662n 0 662.125n {vdd} 1662n {vdd} 1662.125n 0)
rf fsrc fq 50
xfb fq fb vdd 0 fb_stage

* detector, pump and bias
* The bias is an ideal 4.375 uA sink on IREF, and the pump runs code
* ICP = 01 into vm at mid-window.
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vdd 0 0 ir out cp
iref ir 0 4.375u
vm out 0 {vdd/2}

* slip detector on REF, FB, UPB and DNB, through sense sources
vsref ref ref_tap 0
vsfb fb fb_tap 0
vsup upb up_tap 0
vsdn dnb dn_tap 0
xslip vslip 0 ref_tap fb_tap up_tap dn_tap slip_up slip_dn slipdet
cl_up slip_up 0 10f
cl_dn slip_dn 0 10f

* running charge into each tap, 1 V per pC
* It is summed in the simulator rather than integrated afterwards, as in
* pfd_cases.sp.
fqref 0 qref vsref 1
cqref qref 0 1p
rqref qref 0 1e15
fqfb 0 qfb vsfb 1
cqfb qfb 0 1p
rqfb qfb 0 1e15
fqup 0 qup vsup 1
cqup qup 0 1p
rqup qup 0 1e15
fqdn 0 qdn vsdn 1
cqdn qdn 0 1p
rqdn qdn 0 1e15
.ic v(qref)=0 v(qfb)=0 v(qup)=0 v(qdn)=0

* wire loads of the top level
cw_ref ref 0 5f
cw_fb fb 0 15f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_ir ir 0 5f

* Start both detector flops in reset, as in pfd_cases.sp.
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd}

.option method=trap trtol=1
.tran 10p 1960n 0 1n

.control
echo "slipdet_check: figures from the schematic slip detector, the pump and detector extracted unless run with --schematic"
run
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let count = 33
let last = time[length(time) - 1]

* edges of every cycle at the detector's inputs and at both flop clocks
* The measures write to /dev/null, so the log keeps only the figures.
echo "slipdet_check: reading $&count cycles"
let tref = vector(count)
let tfb = vector(count)
let tclkup = vector(count)
let tclkdn = vector(count)
let n = 0
while n < count
  let m = n + 1
  meas tran tedge when v(ref)=$&half rise=$&m > /dev/null
  let tref[n] = tedge
  meas tran tedge when v(fb)=$&half rise=$&m > /dev/null
  let tfb[n] = tedge
  meas tran tedge when v(xslip.ref_clk)=$&half rise=$&m > /dev/null
  let tclkup[n] = tedge
  meas tran tedge when v(xslip.fb_clk)=$&half rise=$&m > /dev/null
  let tclkdn[n] = tedge
  let n = n + 1
end

* delays in lock
let slip_ref_delay_ps = (tclkup[2] - tref[2])*1e12
let slip_fb_delay_ps = (tclkdn[2] - tfb[2])*1e12
echo "slip_ref_delay_ps = $&slip_ref_delay_ps"
echo "slip_fb_delay_ps = $&slip_fb_delay_ps"

* read and hold check of both outputs in every cycle
* Each output is read 2 ns after its clock edge and must stay within 10 %
* of one rail until 50 ps before the next edge (to the end after the last).
* A sample taken within a few ps of the threshold leaves the flop near its
* metastable point for several hundred ps at the slow corner, which the
* logic's synchronizer absorbs, so the read waits 2 ns.
let readup = vector(count)
let readdn = vector(count)
let slip_hold_errors = 0
let n = 0
while n < count
  let t1 = tclkup[n] + 2e-9
  let t2 = last
  if n < count - 1
    let t2 = tclkup[n + 1] - 50e-12
  end
  meas tran vread find v(slip_up) at=$&t1 > /dev/null
  meas tran vmax max v(slip_up) from=$&t1 to=$&t2 > /dev/null
  meas tran vmin min v(slip_up) from=$&t1 to=$&t2 > /dev/null
  let readup[n] = vread
  if vmax > low
    if vmin < high
      let slip_hold_errors = slip_hold_errors + 1
    end
  end
  let t1 = tclkdn[n] + 2e-9
  let t2 = last
  if n < count - 1
    let t2 = tclkdn[n + 1] - 50e-12
  end
  meas tran vread find v(slip_dn) at=$&t1 > /dev/null
  meas tran vmax max v(slip_dn) from=$&t1 to=$&t2 > /dev/null
  meas tran vmin min v(slip_dn) from=$&t1 to=$&t2 > /dev/null
  let readdn[n] = vread
  if vmax > low
    if vmin < high
      let slip_hold_errors = slip_hold_errors + 1
    end
  end
  let n = n + 1
end
echo "slip_hold_errors = $&slip_hold_errors"

* thresholds, quiet cycles and order
* A cycle out of order reads high below its side's threshold, or low above it.
let lag = (tfb - tref)*1e12
let slip_up_threshold_ps = 1e4
let slip_dn_threshold_ps = 1e4
let n = 0
while n < count
  if lag[n] > 0
    if readup[n] > half
      if lag[n] < slip_up_threshold_ps
        let slip_up_threshold_ps = lag[n]
      end
    end
  end
  if lag[n] < 0
    if readdn[n] > half
      if -lag[n] < slip_dn_threshold_ps
        let slip_dn_threshold_ps = -lag[n]
      end
    end
  end
  let n = n + 1
end
let slip_quiet_errors = 0
let slip_order_errors = 0
let n = 0
while n < count
  let late = 0
  if readup[n] > half
    let late = 1
  end
  let early = 0
  if readdn[n] > half
    let early = 1
  end
  if abs(lag[n]) <= 200
    let slip_quiet_errors = slip_quiet_errors + late + early
  end
  let expect_late = 0
  if lag[n] >= slip_up_threshold_ps
    let expect_late = 1
  end
  let expect_early = 0
  if -lag[n] >= slip_dn_threshold_ps
    let expect_early = 1
  end
  let slip_order_errors = slip_order_errors + abs(late - expect_late) + abs(early - expect_early)
  let n = n + 1
end
echo "slip_up_threshold_ps = $&slip_up_threshold_ps"
echo "slip_dn_threshold_ps = $&slip_dn_threshold_ps"
echo "slip_quiet_errors = $&slip_quiet_errors"
echo "slip_order_errors = $&slip_order_errors"

* power over two cycles in lock
let t1 = tref[1] - 1e-9
let t2 = tref[3] - 1e-9
meas tran islip avg i(vslip) from=$&t1 to=$&t2 > /dev/null
let slip_power_uw = -islip*supply*1e6
echo "slip_power_uw = $&slip_power_uw"

* input capacitance: charge over one edge, over the supply
* REF and FB rising in lock (cycle 2), UPB falling 1.5 ns late (cycle 31)
* and DNB falling 1.5 ns early (cycle 16), each from 0.3 ns before its
* edge to 1 ns after.
let qedge = vector(4)
let qedge[0] = tref[2]
let qedge[1] = tfb[2]
let qedge[2] = tref[31]
let qedge[3] = tfb[16]
let k = 0
foreach tap ref fb up dn
  let t1 = qedge[k] - 0.3e-9
  let t2 = qedge[k] + 1e-9
  meas tran qa find v(q{$tap}) at=$&t1 > /dev/null
  meas tran qb find v(q{$tap}) at=$&t2 > /dev/null
  let value = abs(qb - qa)*1e-12/supply*1e15
  echo "slip_input_ff_{$tap} = $&value"
  let k = k + 1
end

* supply current with everything stopped low, over the last 100 ns
let t1 = last - 100e-9
meas tran ioff avg i(vslip) from=$&t1 to=$&last > /dev/null
let slip_off_na = -ioff*1e9
echo "slip_off_na = $&slip_off_na"
.endc
.end
