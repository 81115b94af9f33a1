* detector cases on the reference buffer, the divider's output stage and the pump
.include header.spice
.include cells.spice

.csparam supply={vdd}

* supplies: the detector of the first case alone on vpfd, for its power
vdd vdd 0 {vdd}
vpfd vpfd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* reference, 100 ps edges from 10 to 90 %, through 50 ohm into the buffer
* One source drives every case's buffer through its own 50 ohm.
vref rsrc 0 pulse(0 {vdd} 20n 125p 125p 9.875n 20n)

* Every case has its own buffer, divider output stage, detector and pump.
* The bias is a stand-in: an ideal 4.375 uA sink on IREF, code ICP = 01,
* PRESET low. The pump drives C2 (0.45 pF) beside 1 nF held at mid-window,
* a stand-in for the filter that keeps the output still over the run. The
* 100 ohm in series damps the trapezoidal ringing of the large capacitor.
* The feedback source has 100 ps edges through 50 ohm into the divider's
* own output stage (div_inv_x1, div_inv_x2).

* case p2: feedback 2 ns late
rr_p2 rsrc rin_p2 50
xrb_p2 vdd 0 rin_p2 ref_p2 rclk_p2 refbuf
xpl_p2 rl_p2 rclk_p2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_p2 rl_p2 rclk_p2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_p2 rclk_p2 0 10f
vfb_p2 fsrc_p2 0 pulse(0 {vdd} 22n 125p 125p 9.875n 20n)
rf_p2 fsrc_p2 fq_p2 50
xfa_p2 fq_p2 fbb_p2 vdd 0 div_inv_x1
xfo_p2 fbb_p2 fb_p2 vdd 0 div_inv_x2
cw_fb_p2 fb_p2 0 4f
xpfd_p2 vpfd 0 ref_p2 fb_p2 up_p2 upb_p2 dn_p2 dnb_p2 pfd
cw_up_p2 up_p2 0 3f
cw_upb_p2 upb_p2 0 3f
cw_dn_p2 dn_p2 0 3f
cw_dnb_p2 dnb_p2 0 3f
iref_p2 ir_p2 0 4.375u
xcp_p2 vdd 0 up_p2 upb_p2 dn_p2 dnb_p2 hi lo lo ir_p2 o_p2 cp
vm_p2 o_p2 l_p2 0
xc2_p2 l_p2 0 cap_cmim w=17.3u l=17.3u
rbig_p2 l_p2 b_p2 100
cbig_p2 b_p2 0 1n

* case m2: feedback 2 ns early
rr_m2 rsrc rin_m2 50
xrb_m2 vdd 0 rin_m2 ref_m2 rclk_m2 refbuf
xpl_m2 rl_m2 rclk_m2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_m2 rl_m2 rclk_m2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_m2 rclk_m2 0 10f
vfb_m2 fsrc_m2 0 pulse(0 {vdd} 18n 125p 125p 9.875n 20n)
rf_m2 fsrc_m2 fq_m2 50
xfa_m2 fq_m2 fbb_m2 vdd 0 div_inv_x1
xfo_m2 fbb_m2 fb_m2 vdd 0 div_inv_x2
cw_fb_m2 fb_m2 0 4f
xpfd_m2 vdd 0 ref_m2 fb_m2 up_m2 upb_m2 dn_m2 dnb_m2 pfd
cw_up_m2 up_m2 0 3f
cw_upb_m2 upb_m2 0 3f
cw_dn_m2 dn_m2 0 3f
cw_dnb_m2 dnb_m2 0 3f
iref_m2 ir_m2 0 4.375u
xcp_m2 vdd 0 up_m2 upb_m2 dn_m2 dnb_m2 hi lo lo ir_m2 o_m2 cp
vm_m2 o_m2 l_m2 0
xc2_m2 l_m2 0 cap_cmim w=17.3u l=17.3u
rbig_m2 l_m2 b_m2 100
cbig_m2 b_m2 0 1n

* case p15: feedback 15 ns late
rr_p15 rsrc rin_p15 50
xrb_p15 vdd 0 rin_p15 ref_p15 rclk_p15 refbuf
xpl_p15 rl_p15 rclk_p15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_p15 rl_p15 rclk_p15 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_p15 rclk_p15 0 10f
vfb_p15 fsrc_p15 0 pulse(0 {vdd} 35n 125p 125p 9.875n 20n)
rf_p15 fsrc_p15 fq_p15 50
xfa_p15 fq_p15 fbb_p15 vdd 0 div_inv_x1
xfo_p15 fbb_p15 fb_p15 vdd 0 div_inv_x2
cw_fb_p15 fb_p15 0 4f
xpfd_p15 vdd 0 ref_p15 fb_p15 up_p15 upb_p15 dn_p15 dnb_p15 pfd
cw_up_p15 up_p15 0 3f
cw_upb_p15 upb_p15 0 3f
cw_dn_p15 dn_p15 0 3f
cw_dnb_p15 dnb_p15 0 3f
iref_p15 ir_p15 0 4.375u
xcp_p15 vdd 0 up_p15 upb_p15 dn_p15 dnb_p15 hi lo lo ir_p15 o_p15 cp
vm_p15 o_p15 l_p15 0
xc2_p15 l_p15 0 cap_cmim w=17.3u l=17.3u
rbig_p15 l_p15 b_p15 100
cbig_p15 b_p15 0 1n

* case m15: feedback 15 ns early (first feedback edge ahead of the first reference edge)
rr_m15 rsrc rin_m15 50
xrb_m15 vdd 0 rin_m15 ref_m15 rclk_m15 refbuf
xpl_m15 rl_m15 rclk_m15 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_m15 rl_m15 rclk_m15 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_m15 rclk_m15 0 10f
vfb_m15 fsrc_m15 0 pulse(0 {vdd} 5n 125p 125p 9.875n 20n)
rf_m15 fsrc_m15 fq_m15 50
xfa_m15 fq_m15 fbb_m15 vdd 0 div_inv_x1
xfo_m15 fbb_m15 fb_m15 vdd 0 div_inv_x2
cw_fb_m15 fb_m15 0 4f
xpfd_m15 vdd 0 ref_m15 fb_m15 up_m15 upb_m15 dn_m15 dnb_m15 pfd
cw_up_m15 up_m15 0 3f
cw_upb_m15 upb_m15 0 3f
cw_dn_m15 dn_m15 0 3f
cw_dnb_m15 dnb_m15 0 3f
iref_m15 ir_m15 0 4.375u
xcp_m15 vdd 0 up_m15 upb_m15 dn_m15 dnb_m15 hi lo lo ir_m15 o_m15 cp
vm_m15 o_m15 l_m15 0
xc2_m15 l_m15 0 cap_cmim w=17.3u l=17.3u
rbig_m15 l_m15 b_m15 100
cbig_m15 b_m15 0 1n

* case f55: feedback at 55 MHz
rr_f55 rsrc rin_f55 50
xrb_f55 vdd 0 rin_f55 ref_f55 rclk_f55 refbuf
xpl_f55 rl_f55 rclk_f55 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_f55 rl_f55 rclk_f55 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_f55 rclk_f55 0 10f
vfb_f55 fsrc_f55 0 pulse(0 {vdd} 20n 125p 125p 8.96591n 18.181818n)
rf_f55 fsrc_f55 fq_f55 50
xfa_f55 fq_f55 fbb_f55 vdd 0 div_inv_x1
xfo_f55 fbb_f55 fb_f55 vdd 0 div_inv_x2
cw_fb_f55 fb_f55 0 4f
xpfd_f55 vdd 0 ref_f55 fb_f55 up_f55 upb_f55 dn_f55 dnb_f55 pfd
cw_up_f55 up_f55 0 3f
cw_upb_f55 upb_f55 0 3f
cw_dn_f55 dn_f55 0 3f
cw_dnb_f55 dnb_f55 0 3f
iref_f55 ir_f55 0 4.375u
xcp_f55 vdd 0 up_f55 upb_f55 dn_f55 dnb_f55 hi lo lo ir_f55 o_f55 cp
vm_f55 o_f55 l_f55 0
xc2_f55 l_f55 0 cap_cmim w=17.3u l=17.3u
rbig_f55 l_f55 b_f55 100
cbig_f55 b_f55 0 1n

* case f45: feedback at 45 MHz
rr_f45 rsrc rin_f45 50
xrb_f45 vdd 0 rin_f45 ref_f45 rclk_f45 refbuf
xpl_f45 rl_f45 rclk_f45 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnl_f45 rl_f45 rclk_f45 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_rclk_f45 rclk_f45 0 10f
vfb_f45 fsrc_f45 0 pulse(0 {vdd} 20n 125p 125p 10.9861n 22.222222n)
rf_f45 fsrc_f45 fq_f45 50
xfa_f45 fq_f45 fbb_f45 vdd 0 div_inv_x1
xfo_f45 fbb_f45 fb_f45 vdd 0 div_inv_x2
cw_fb_f45 fb_f45 0 4f
xpfd_f45 vdd 0 ref_f45 fb_f45 up_f45 upb_f45 dn_f45 dnb_f45 pfd
cw_up_f45 up_f45 0 3f
cw_upb_f45 upb_f45 0 3f
cw_dn_f45 dn_f45 0 3f
cw_dnb_f45 dnb_f45 0 3f
iref_f45 ir_f45 0 4.375u
xcp_f45 vdd 0 up_f45 upb_f45 dn_f45 dnb_f45 hi lo lo ir_f45 o_f45 cp
vm_f45 o_f45 l_f45 0
xc2_f45 l_f45 0 cap_cmim w=17.3u l=17.3u
rbig_f45 l_f45 b_f45 100
cbig_f45 b_f45 0 1n

.ic v(b_p2)={vdd/2} v(b_m2)={vdd/2} v(b_p15)={vdd/2} v(b_m15)={vdd/2} v(b_f55)={vdd/2} v(b_f45)={vdd/2}

.tran 5p 300n 0 0.1n

.control
echo "pfd_cases: figures from the schematic"
run
let half = supply/2

* net pump charge and output widths per reference cycle, over ten cycles
* Each window opens where both outputs are low in that case.
let q_p2 = 0
meas tran q_p2 integ i(vm_p2) from=7e-08 to=2.7e-07
meas tran au_p2 avg v(up_p2) from=7e-08 to=2.7e-07
meas tran ad_p2 avg v(dn_p2) from=7e-08 to=2.7e-07
let p2_charge_fc = q_p2/10*1e15
let p2_up_width_ps = au_p2/supply*20e-9*1e12
let p2_dn_width_ps = ad_p2/supply*20e-9*1e12
echo "p2_charge_fc = $&p2_charge_fc"
echo "p2_up_width_ps = $&p2_up_width_ps"
echo "p2_dn_width_ps = $&p2_dn_width_ps"
let q_m2 = 0
meas tran q_m2 integ i(vm_m2) from=7e-08 to=2.7e-07
meas tran au_m2 avg v(up_m2) from=7e-08 to=2.7e-07
meas tran ad_m2 avg v(dn_m2) from=7e-08 to=2.7e-07
let m2_charge_fc = q_m2/10*1e15
let m2_up_width_ps = au_m2/supply*20e-9*1e12
let m2_dn_width_ps = ad_m2/supply*20e-9*1e12
echo "m2_charge_fc = $&m2_charge_fc"
echo "m2_up_width_ps = $&m2_up_width_ps"
echo "m2_dn_width_ps = $&m2_dn_width_ps"
let q_p15 = 0
meas tran q_p15 integ i(vm_p15) from=7.75e-08 to=2.775e-07
meas tran au_p15 avg v(up_p15) from=7.75e-08 to=2.775e-07
meas tran ad_p15 avg v(dn_p15) from=7.75e-08 to=2.775e-07
let p15_charge_fc = q_p15/10*1e15
let p15_up_width_ps = au_p15/supply*20e-9*1e12
let p15_dn_width_ps = ad_p15/supply*20e-9*1e12
echo "p15_charge_fc = $&p15_charge_fc"
echo "p15_up_width_ps = $&p15_up_width_ps"
echo "p15_dn_width_ps = $&p15_dn_width_ps"
let q_m15 = 0
meas tran q_m15 integ i(vm_m15) from=6.25e-08 to=2.625e-07
meas tran au_m15 avg v(up_m15) from=6.25e-08 to=2.625e-07
meas tran ad_m15 avg v(dn_m15) from=6.25e-08 to=2.625e-07
let m15_charge_fc = q_m15/10*1e15
let m15_up_width_ps = au_m15/supply*20e-9*1e12
let m15_dn_width_ps = ad_m15/supply*20e-9*1e12
echo "m15_charge_fc = $&m15_charge_fc"
echo "m15_up_width_ps = $&m15_up_width_ps"
echo "m15_dn_width_ps = $&m15_dn_width_ps"
let q_f55 = 0
meas tran q_f55 integ i(vm_f55) from=2e-08 to=2.8e-07
meas tran au_f55 avg v(up_f55) from=2e-08 to=2.8e-07
meas tran ad_f55 avg v(dn_f55) from=2e-08 to=2.8e-07
let f55_charge_fc = q_f55/13*1e15
let f55_up_width_ps = au_f55/supply*20e-9*1e12
let f55_dn_width_ps = ad_f55/supply*20e-9*1e12
echo "f55_charge_fc = $&f55_charge_fc"
echo "f55_up_width_ps = $&f55_up_width_ps"
echo "f55_dn_width_ps = $&f55_dn_width_ps"
let q_f45 = 0
meas tran q_f45 integ i(vm_f45) from=2e-08 to=2.8e-07
meas tran au_f45 avg v(up_f45) from=2e-08 to=2.8e-07
meas tran ad_f45 avg v(dn_f45) from=2e-08 to=2.8e-07
let f45_charge_fc = q_f45/13*1e15
let f45_up_width_ps = au_f45/supply*20e-9*1e12
let f45_dn_width_ps = ad_f45/supply*20e-9*1e12
echo "f45_charge_fc = $&f45_charge_fc"
echo "f45_up_width_ps = $&f45_up_width_ps"
echo "f45_dn_width_ps = $&f45_dn_width_ps"

* overlap: the short pulse of the 2 ns cases
meas tran ov_dn trig v(dn_p2) val=$&half rise=5 targ v(dn_p2) val=$&half fall=5
meas tran ov_up trig v(up_m2) val=$&half rise=5 targ v(up_m2) val=$&half fall=5
let pfd_overlap_dn_ps = ov_dn*1e12
let pfd_overlap_up_ps = ov_up*1e12
echo "pfd_overlap_dn_ps = $&pfd_overlap_dn_ps"
echo "pfd_overlap_up_ps = $&pfd_overlap_up_ps"

* detector power in the first case
meas tran ipfd avg i(vpfd) from=60n to=260n
let pfd_power_uw = -ipfd*supply*1e6
echo "pfd_power_uw = $&pfd_power_uw"

* outputs that fail to clear
* 1.2 ns after each feedback edge UP must be low, and after each reference
* edge DN, unless an edge of the other input falls within 0.5 ns before
* to 1.2 ns after. Edges are taken at the sources' 50 % points.
let p2_up_stuck = 0
let p2_dn_stuck = 0
let p2_checks = 0
let k = 0
while k < 16
  let tf = 2.20625e-08 + 2e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_p2) at=$&at
      let p2_checks = p2_checks + 1
      if vx > half
        let p2_up_stuck = p2_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 2.20625e-08)/2e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 2.20625e-08 + 2e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_p2) at=$&at
      let p2_checks = p2_checks + 1
      if vx > half
        let p2_dn_stuck = p2_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "p2_up_stuck = $&p2_up_stuck"
echo "p2_dn_stuck = $&p2_dn_stuck"
echo "p2_checks = $&p2_checks"
let m2_up_stuck = 0
let m2_dn_stuck = 0
let m2_checks = 0
let k = 0
while k < 16
  let tf = 1.80625e-08 + 2e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_m2) at=$&at
      let m2_checks = m2_checks + 1
      if vx > half
        let m2_up_stuck = m2_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 1.80625e-08)/2e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 1.80625e-08 + 2e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_m2) at=$&at
      let m2_checks = m2_checks + 1
      if vx > half
        let m2_dn_stuck = m2_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "m2_up_stuck = $&m2_up_stuck"
echo "m2_dn_stuck = $&m2_dn_stuck"
echo "m2_checks = $&m2_checks"
let p15_up_stuck = 0
let p15_dn_stuck = 0
let p15_checks = 0
let k = 0
while k < 16
  let tf = 3.50625e-08 + 2e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_p15) at=$&at
      let p15_checks = p15_checks + 1
      if vx > half
        let p15_up_stuck = p15_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 3.50625e-08)/2e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 3.50625e-08 + 2e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_p15) at=$&at
      let p15_checks = p15_checks + 1
      if vx > half
        let p15_dn_stuck = p15_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "p15_up_stuck = $&p15_up_stuck"
echo "p15_dn_stuck = $&p15_dn_stuck"
echo "p15_checks = $&p15_checks"
let m15_up_stuck = 0
let m15_dn_stuck = 0
let m15_checks = 0
let k = 0
while k < 16
  let tf = 5.0625e-09 + 2e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_m15) at=$&at
      let m15_checks = m15_checks + 1
      if vx > half
        let m15_up_stuck = m15_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 5.0625e-09)/2e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 5.0625e-09 + 2e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_m15) at=$&at
      let m15_checks = m15_checks + 1
      if vx > half
        let m15_dn_stuck = m15_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "m15_up_stuck = $&m15_up_stuck"
echo "m15_dn_stuck = $&m15_dn_stuck"
echo "m15_checks = $&m15_checks"
let f55_up_stuck = 0
let f55_dn_stuck = 0
let f55_checks = 0
let k = 0
while k < 16
  let tf = 2.00625e-08 + 1.81818e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_f55) at=$&at
      let f55_checks = f55_checks + 1
      if vx > half
        let f55_up_stuck = f55_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 2.00625e-08)/1.81818e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 2.00625e-08 + 1.81818e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_f55) at=$&at
      let f55_checks = f55_checks + 1
      if vx > half
        let f55_dn_stuck = f55_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "f55_up_stuck = $&f55_up_stuck"
echo "f55_dn_stuck = $&f55_dn_stuck"
echo "f55_checks = $&f55_checks"
let f45_up_stuck = 0
let f45_dn_stuck = 0
let f45_checks = 0
let k = 0
while k < 16
  let tf = 2.00625e-08 + 2.22222e-08*k
  let kr = floor((tf - 20.0625e-9)/20e-9)
  let near = 0
  let j = kr
  while j <= kr + 1
    let tr = 20.0625e-9 + 20e-9*j
    if tr > tf - 0.5e-9
      if tr < tf + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tf < 297e-9
    if near = 0
      let at = tf + 1.2e-9
      let vx = supply
      meas tran vx find v(up_f45) at=$&at
      let f45_checks = f45_checks + 1
      if vx > half
        let f45_up_stuck = f45_up_stuck + 1
      end
    end
  end
  let tr = 20.0625e-9 + 20e-9*k
  let kf = floor((tr - 2.00625e-08)/2.22222e-08)
  let near = 0
  let j = kf
  while j <= kf + 1
    let tfj = 2.00625e-08 + 2.22222e-08*j
    if tfj > tr - 0.5e-9
      if tfj < tr + 1.2e-9
        let near = 1
      end
    end
    let j = j + 1
  end
  if tr < 297e-9
    if near = 0
      let at = tr + 1.2e-9
      let vx = supply
      meas tran vx find v(dn_f45) at=$&at
      let f45_checks = f45_checks + 1
      if vx > half
        let f45_dn_stuck = f45_dn_stuck + 1
      end
    end
  end
  let k = k + 1
end
echo "f45_up_stuck = $&f45_up_stuck"
echo "f45_dn_stuck = $&f45_dn_stuck"
echo "f45_checks = $&f45_checks"
.endc
.end
