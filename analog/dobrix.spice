* dobrix top level
*
* The monitor (analog/monitor.spice) is a level of its own, so a deck reads
* both files.
*
* Wire loads between blocks: 0.1 fF/um of Metal2 along routes estimated from
* a 400 um x 300 um floor plan (filter beside the oscillator, detector and pump
* between the reference buffer and the divider).

.subckt dobrix VDD VSS REF_IN CLK_OUT REF_CLK FB_CLK CNT_CLK MON_LO MON_HI SLIP_UP SLIP_DN BAND0 BAND1 BAND2
+ NSEL0 NSEL1 ICP0 ICP1 PRESET EN

* reference path
Xrefbuf VDD VSS REF_IN ref REF_CLK EN refbuf
Xpfd VDD VSS ref fb up upb dn dnb pfd

* late samples of UP and DN for loss of lock, beside the detector
Xslip VDD VSS ref fb upb dnb SLIP_UP SLIP_DN slipdet

* pump, filter and bias
Xcp VDD VSS up upb dn dnb ICP0 ICP1 PRESET iref vctrl cp
Xlpf VDD VSS vctrl PRESET EN lpf
Xbias VDD VSS EN iref bias

* oscillator, divider and output
Xvco VDD VSS vctrl EN BAND0 BAND1 BAND2 ring PRESET vco
Xdiv VDD VSS ring NSEL0 NSEL1 fb FB_CLK CNT_CLK EN div
Xoutbuf VDD VSS ring CLK_OUT outbuf

* duty-cycle monitor on the forwarded clock, clocked by the logic's reference
Xmon VDD VSS EN CLK_OUT REF_CLK MON_LO MON_HI monitor

* wire loads
Cw_ref ref VSS 5f
Cw_fb fb VSS 15f
Cw_up up VSS 2f
Cw_upb upb VSS 2f
Cw_dn dn VSS 2f
Cw_dnb dnb VSS 2f
Cw_vctrl vctrl VSS 15f
Cw_iref iref VSS 5f
Cw_ring ring VSS 15f

.ends dobrix
