* detector cases on the reference buffer, the divider's output stage and the pump
.include header.spice
.include cells.spice
.include fb_stage.spice

.csparam supply={vdd}

* One case: its own reference buffer, divider output stage, detector and
* pump. Both sources have 100 ps edges (10 to 90 %) through 50 ohm, the
* feedback into a copy of the divider's output stage (fb_stage). The bias
* is a stand-in, an ideal 4.375 uA sink on IREF. The pump runs code
* ICP = 01 with PRESET low, its output held at mid-window by vm, through
* which its charge is read.
.subckt pfd_case vdd vpfd params: ref_delay=20n fb_delay=20n fb_high=9.875n fb_period=20n

* reference
vref rsrc 0 pulse(0 {vdd} {ref_delay} 125p 125p 9.875n 20n)
rr rsrc rin 50
xrb vdd 0 rin ref rclk vdd refbuf
clogic rclk 0 10f

* feedback
vfb fsrc 0 pulse(0 {vdd} {fb_delay} 125p 125p {fb_high} {fb_period})
rf fsrc fq 50
xfb fq fb vdd 0 fb_stage

* detector, pump and bias
xpfd vpfd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vdd 0 0 ir out cp
iref ir 0 4.375u
vm out 0 {vdd/2}

* running charge through vm, on 1 pF, from zero
* It is summed in the simulator: the held node's current rings under the
* trapezoidal rule, and integrating the saved current afterwards misses by
* fC wherever a backward-Euler step follows a source corner.
fq 0 q vm 1
cq q 0 1p
rq q 0 1e15
.ic v(q)=0

* wire loads of the top level
cw_ref ref 0 5f
cw_fb fb 0 15f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_ir ir 0 5f
.ends pfd_case

* supplies: the detector of the first case alone on vpfd, for its power
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}

* cases: feedback 2 ns late, 2 ns early, 15 ns late, 15 ns early, at 55 MHz
* and at 45 MHz. In the early cases the first feedback edge leads. Every
* case has a source edge at 20 ns, and the 2 ns and 15 ns pairs share their
* other edge time, so the run takes fewer time steps.
xp2 vdd vpfd pfd_case ref_delay=20n fb_delay=22n
xm2 vdd vdd pfd_case ref_delay=22n fb_delay=20n
xp15 vdd vdd pfd_case ref_delay=20n fb_delay=35n
xm15 vdd vdd pfd_case ref_delay=35n fb_delay=20n
xf55 vdd vdd pfd_case fb_high=8.96591n fb_period=18.181818n
xf45 vdd vdd pfd_case fb_high=10.9861n fb_period=22.222222n

* Start both flops of every case in reset. The flops hold either state with
* their clocks low, so the operating point alone can start one fired, and
* every offset would then read one period off.
.ic v(xp2.xpfd.yu)={vdd} v(xp2.xpfd.yd)={vdd} v(xm2.xpfd.yu)={vdd} v(xm2.xpfd.yd)={vdd} v(xp15.xpfd.yu)={vdd} v(xp15.xpfd.yd)={vdd} v(xm15.xpfd.yu)={vdd} v(xm15.xpfd.yd)={vdd} v(xf55.xpfd.yu)={vdd} v(xf55.xpfd.yd)={vdd} v(xf45.xpfd.yu)={vdd} v(xf45.xpfd.yd)={vdd}

.tran 10p 280n 0 1n

.control
echo "pfd_cases: figures from the schematic, the pump and detector extracted unless run with --schematic"
run
let half = supply/2

* per case, in the order of the foreach lists below: charge window, its
* reference cycles, the sources' first 50 % points and the feedback period
* Each window opens where both outputs are low in that case.
compose qfrom values 70e-9 70e-9 77.5e-9 77.5e-9 20e-9 20e-9
compose qto values 250e-9 250e-9 257.5e-9 257.5e-9 276e-9 276e-9
compose cycles values 9 9 9 9 12.8 12.8
compose reffirst values 20.0625e-9 22.0625e-9 20.0625e-9 35.0625e-9 20.0625e-9 20.0625e-9
compose fbfirst values 22.0625e-9 20.0625e-9 35.0625e-9 20.0625e-9 20.0625e-9 20.0625e-9
compose fbperiod values 20e-9 20e-9 20e-9 20e-9 18.181818e-9 22.222222e-9

* net pump charge and output widths per reference cycle
* The charge starts at zero and the widths below zero, so a failed measure
* fails the test.
let k = 0
foreach case p2 m2 p15 m15 f55 f45
  let t1 = qfrom[k]
  let t2 = qto[k]
  let qa = 0
  let qb = 0
  let au_$case = -supply
  let ad_$case = -supply
  meas tran qa find v(x{$case}.q) at=$&t1
  meas tran qb find v(x{$case}.q) at=$&t2
  meas tran au_$case avg v(x{$case}.up) from=$&t1 to=$&t2
  meas tran ad_$case avg v(x{$case}.dn) from=$&t1 to=$&t2
  let value = (qb - qa)*1e-12/cycles[k]*1e15
  echo "{$case}_charge_fc = $&value"
  let value = au_$case/supply*20e-9*1e12
  echo "{$case}_up_width_ps = $&value"
  let value = ad_$case/supply*20e-9*1e12
  echo "{$case}_dn_width_ps = $&value"
  let k = k + 1
end

* overlap: the mean width of the short pulse of the 2 ns cases
* A width taken from the mean needs no edge to exist, so a stuck output
* gives a figure (0 or 20 ns) rather than a failed measure.
let pfd_overlap_dn_ps = ad_p2/supply*20e-9*1e12
let pfd_overlap_up_ps = au_m2/supply*20e-9*1e12
echo "pfd_overlap_dn_ps = $&pfd_overlap_dn_ps"
echo "pfd_overlap_up_ps = $&pfd_overlap_up_ps"

* detector power in the first case
meas tran ipfd avg i(vpfd) from=60n to=260n
let pfd_power_uw = -ipfd*supply*1e6
echo "pfd_power_uw = $&pfd_power_uw"

* outputs that fail to clear
* 1.2 ns after each feedback edge UP must be low, and after each reference
* edge DN, unless an edge of the other input falls within 0.5 ns before to
* 1.2 ns after. Edges are taken at the sources' 50 % points. A find that
* fails leaves vx at the supply, which counts as stuck.
let last = time[length(time) - 1] - 3e-9
let k = 0
foreach case p2 m2 p15 m15 f55 f45
  let ref0 = reffirst[k]
  let fb0 = fbfirst[k]
  let fbp = fbperiod[k]
  let up_stuck = 0
  let dn_stuck = 0
  let checks = 0
  let n = 0
  while n < 16
    * UP after the feedback edge n
    let tf = fb0 + fbp*n
    let kr = floor((tf - ref0)/20e-9)
    let near = 0
    let j = kr
    while j <= kr + 1
      let tr = ref0 + 20e-9*j
      if tr > tf - 0.5e-9
        if tr < tf + 1.2e-9
          let near = 1
        end
      end
      let j = j + 1
    end
    if tf < last
      if near = 0
        let at = tf + 1.2e-9
        let vx = supply
        meas tran vx find v(x{$case}.up) at=$&at
        let checks = checks + 1
        if vx > half
          let up_stuck = up_stuck + 1
        end
      end
    end
    * DN after the reference edge n
    let tr = ref0 + 20e-9*n
    let kf = floor((tr - fb0)/fbp)
    let near = 0
    let j = kf
    while j <= kf + 1
      let tfj = fb0 + fbp*j
      if tfj > tr - 0.5e-9
        if tfj < tr + 1.2e-9
          let near = 1
        end
      end
      let j = j + 1
    end
    if tr < last
      if near = 0
        let at = tr + 1.2e-9
        let vx = supply
        meas tran vx find v(x{$case}.dn) at=$&at
        let checks = checks + 1
        if vx > half
          let dn_stuck = dn_stuck + 1
        end
      end
    end
    let n = n + 1
  end
  echo "{$case}_up_stuck = $&up_stuck"
  echo "{$case}_dn_stuck = $&dn_stuck"
  echo "{$case}_checks = $&checks"
  let k = k + 1
end
.endc
.end
