* loop filter check
.include header.spice
.include cells.spice

* filter with its preset driven by the sequencer's level
vdd vdd 0 {vdd}
vpre pre 0 pwl(0 0 1n {vdd} 500n {vdd} 501n 0)
xf vdd 0 vctrl pre vdd lpf

* pump stand-in: 17.5 uA into VCTRL after release, the filter's impulse response
ipump 0 vctrl pwl(0 0 600n 0 601n 17.5u 700n 17.5u 701n 0)

.tran 0.2n 1.2u uic
.meas tran v_release find v(vctrl) at=499n
.meas tran c1_release find v(xf.c1) at=499n
.meas tran preset_error_mv param='(v_release - 0.475*vdd)*1000'
.meas tran v_before find v(vctrl) at=599n
.meas tran v_late find v(vctrl) at=1.19u
.meas tran c1_late find v(xf.c1) at=1.19u
.meas tran step_c1 param='c1_late - v_before'
.meas tran c1_pf param='17.5u*100n/step_c1*1e12'
.meas tran v_peak max v(vctrl) from=600n to=701n
.meas tran c1_peak find v(xf.c1) at=700n
* R from the drop across it at the end of the current step, with the bias of a working loop
.meas tran r_kohm param='(v_peak - c1_peak)/17.5u/1000'
.meas tran i_preset avg i(vdd) from=300n to=450n
.end
