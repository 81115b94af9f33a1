* pump turn-off tails and the zero-offset charge
.include header.spice
.include cells.spice
.include fb_stage.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* Every case has its own reference buffer, divider output stage, detector
* and pump, with the top level's wire loads. The bias is a stand-in: an ideal
* 4.375 uA sink on IREF, code ICP = 01. The pump's output is held at
* mid-window by the source through which its charge is read.
vref rsrc 0 pulse(0 {vdd} 20n 125p 125p 9.875n 20n)

* case up: only the up switches driven, feedback 2 ns late
rr_up rsrc rin_up 50
xrb_up vdd 0 rin_up ref_up rclk_up vdd refbuf
cw_rclk_up rclk_up 0 10f
cw_ref_up ref_up 0 5f
vfb_up fsrc_up 0 pulse(0 {vdd} 22n 125p 125p 9.875n 20n)
rf_up fsrc_up fq_up 50
xfb_up fq_up fb_up vdd 0 fb_stage
cw_fb_up fb_up 0 15f
xpfd_up vdd 0 ref_up fb_up up_up upb_up dn_up dnb_up pfd
cw_up_up up_up 0 2f
cw_upb_up upb_up 0 2f
cw_dn_up dn_up 0 2f
cw_dnb_up dnb_up 0 2f
iref_up ir_up 0 4.375u
xcp_up vdd 0 up_up upb_up lo hi hi lo lo ir_up o_up cp
vm_up o_up 0 {vdd/2}

* case dn: only the down switches driven, feedback 2 ns early
rr_dn rsrc rin_dn 50
xrb_dn vdd 0 rin_dn ref_dn rclk_dn vdd refbuf
cw_rclk_dn rclk_dn 0 10f
cw_ref_dn ref_dn 0 5f
vfb_dn fsrc_dn 0 pulse(0 {vdd} 18n 125p 125p 9.875n 20n)
rf_dn fsrc_dn fq_dn 50
xfb_dn fq_dn fb_dn vdd 0 fb_stage
cw_fb_dn fb_dn 0 15f
xpfd_dn vdd 0 ref_dn fb_dn up_dn upb_dn dn_dn dnb_dn pfd
cw_up_dn up_dn 0 2f
cw_upb_dn upb_dn 0 2f
cw_dn_dn dn_dn 0 2f
cw_dnb_dn dnb_dn 0 2f
iref_dn ir_dn 0 4.375u
xcp_dn vdd 0 lo hi dn_dn dnb_dn hi lo lo ir_dn o_dn cp
vm_dn o_dn 0 {vdd/2}

* case zero: both driven, edges together
rr_zero rsrc rin_zero 50
xrb_zero vdd 0 rin_zero ref_zero rclk_zero vdd refbuf
cw_rclk_zero rclk_zero 0 10f
cw_ref_zero ref_zero 0 5f
vfb_zero fsrc_zero 0 pulse(0 {vdd} 20n 125p 125p 9.875n 20n)
rf_zero fsrc_zero fq_zero 50
xfb_zero fq_zero fb_zero vdd 0 fb_stage
cw_fb_zero fb_zero 0 15f
xpfd_zero vdd 0 ref_zero fb_zero up_zero upb_zero dn_zero dnb_zero pfd
cw_up_zero up_zero 0 2f
cw_upb_zero upb_zero 0 2f
cw_dn_zero dn_zero 0 2f
cw_dnb_zero dnb_zero 0 2f
iref_zero ir_zero 0 4.375u
xcp_zero vdd 0 up_zero upb_zero dn_zero dnb_zero hi lo lo ir_zero o_zero cp
vm_zero o_zero 0 {vdd/2}

* running charge through each holding source, on 1 pF, from zero
* It is summed in the simulator: the held node's current rings under the
* trapezoidal rule, and integrating the saved current afterwards misses by
* fC wherever a backward-Euler step follows a source corner.
fq_up 0 q_up vm_up 1
cq_up q_up 0 1p
rq_up q_up 0 1e15
fq_dn 0 q_dn vm_dn 1
cq_dn q_dn 0 1p
rq_dn q_dn 0 1e15
fq_zero 0 q_zero vm_zero 1
cq_zero q_zero 0 1p
rq_zero q_zero 0 1e15
.ic v(q_up)=0 v(q_dn)=0 v(q_zero)=0

.tran 5p 260n 0 0.2n

.control
echo "cp_tail: figures from the schematic, the pump and detector extracted unless run with --schematic"
run
let half = supply/2

* pump current in the middle of the 2 ns pulses
let iu = 0
let id = 0
meas tran iu avg i(vm_up) from=61.4n to=61.8n
meas tran id avg i(vm_dn) from=59.0n to=59.4n
let cp_up_pulse_ua = iu*1e6
let cp_dn_pulse_ua = -id*1e6
echo "cp_up_pulse_ua = $&cp_up_pulse_ua"
echo "cp_dn_pulse_ua = $&cp_dn_pulse_ua"

* charge after the output falls, as time at the pulse current
meas tran tu when v(up_up)=$&half fall=4
meas tran td when v(dn_dn)=$&half fall=4
let tu2 = tu + 3e-9
let td2 = td + 3e-9
meas tran qa find v(q_up) at=$&tu
meas tran qb find v(q_up) at=$&tu2
let qtu = (qb - qa)*1e-12
meas tran qa find v(q_dn) at=$&td
meas tran qb find v(q_dn) at=$&td2
let qtd = (qb - qa)*1e-12
let cp_up_tail_ps = qtu/iu*1e12
let cp_dn_tail_ps = qtd/id*1e12
echo "cp_up_tail_ps = $&cp_up_tail_ps"
echo "cp_dn_tail_ps = $&cp_dn_tail_ps"

* whole-pulse charge against output width: tail less turn-on delay
meas tran qa find v(q_up) at=70n
meas tran qb find v(q_up) at=250n
let qu = (qb - qa)*1e-12
meas tran wu avg v(up_up) from=70n to=250n
meas tran qa find v(q_dn) at=70n
meas tran qb find v(q_dn) at=250n
let qd = (qb - qa)*1e-12
meas tran wd avg v(dn_dn) from=70n to=250n
let cp_up_excess_ps = (qu/9/iu - wu/supply*20e-9)*1e12
let cp_dn_excess_ps = (qd/9/id - wd/supply*20e-9)*1e12
echo "cp_up_excess_ps = $&cp_up_excess_ps"
echo "cp_dn_excess_ps = $&cp_dn_excess_ps"

* net charge with the sources together, and the feedback delay at the
* detector inputs that would null it (input skew less charge over current)
meas tran qa find v(q_zero) at=70n
meas tran qb find v(q_zero) at=250n
let qz = (qb - qa)*1e-12
meas tran tzr when v(ref_zero)=$&half rise=5
meas tran tzf when v(fb_zero)=$&half rise=5
let cp_zero_charge_fc = qz/9*1e15
let cp_input_skew_ps = (tzf - tzr)*1e12
let cp_null_offset_ps = cp_input_skew_ps - qz/9/((iu-id)/2)*1e12
echo "cp_zero_charge_fc = $&cp_zero_charge_fc"
echo "cp_input_skew_ps = $&cp_input_skew_ps"
echo "cp_null_offset_ps = $&cp_null_offset_ps"
.endc
.end
