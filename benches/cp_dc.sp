* charge pump currents per code
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vout out 0 {vdd/2}
vlo lo 0 0
vhi hi 0 {vdd}

* code 00: up leg on, then down leg on
* The bias is a stand-in: an ideal 4.375 uA sink on IREF.
iru0 ir_u0 0 4.375u
vmu0 out ou0 0
xcpu0 vdd 0 hi lo lo hi lo lo lo ir_u0 ou0 cp
ird0 ir_d0 0 4.375u
vmd0 out od0 0
xcpd0 vdd 0 lo hi hi lo lo lo lo ir_d0 od0 cp

* code 01: up leg on, then down leg on
* The bias is a stand-in: an ideal 4.375 uA sink on IREF.
iru1 ir_u1 0 4.375u
vmu1 out ou1 0
xcpu1 vdd 0 hi lo lo hi hi lo lo ir_u1 ou1 cp
ird1 ir_d1 0 4.375u
vmd1 out od1 0
xcpd1 vdd 0 lo hi hi lo hi lo lo ir_d1 od1 cp

* code 10: up leg on, then down leg on
* The bias is a stand-in: an ideal 4.375 uA sink on IREF.
iru2 ir_u2 0 4.375u
vmu2 out ou2 0
xcpu2 vdd 0 hi lo lo hi lo hi lo ir_u2 ou2 cp
ird2 ir_d2 0 4.375u
vmd2 out od2 0
xcpd2 vdd 0 lo hi hi lo lo hi lo ir_d2 od2 cp

* code 11: up leg on, then down leg on
* The bias is a stand-in: an ideal 4.375 uA sink on IREF.
iru3 ir_u3 0 4.375u
vmu3 out ou3 0
xcpu3 vdd 0 hi lo lo hi hi hi lo ir_u3 ou3 cp
ird3 ir_d3 0 4.375u
vmd3 out od3 0
xcpd3 vdd 0 lo hi hi lo hi hi lo ir_d3 od3 cp

* preset holds the pump off with both switches closed
irp ir_p 0 4.375u
vmp out op 0
xcpp vdd 0 hi lo hi lo hi hi hi ir_p op cp

.dc vout 0.2 1.0 0.01

.meas dc iu00_lo find i(vmu0) at=0.35
.meas dc id00_lo find i(vmd0) at=0.35
.meas dc cp_up_00_lo_ua param='-iu00_lo*1e6'
.meas dc cp_dn_00_lo_ua param='id00_lo*1e6'
.meas dc cp_mismatch_00_lo_pct param='200*(-iu00_lo-id00_lo)/(-iu00_lo+id00_lo)'
.meas dc iu00_mid find i(vmu0) at={vdd/2}
.meas dc id00_mid find i(vmd0) at={vdd/2}
.meas dc cp_up_00_mid_ua param='-iu00_mid*1e6'
.meas dc cp_dn_00_mid_ua param='id00_mid*1e6'
.meas dc cp_mismatch_00_mid_pct param='200*(-iu00_mid-id00_mid)/(-iu00_mid+id00_mid)'
.meas dc iu00_hi find i(vmu0) at={vdd-0.35}
.meas dc id00_hi find i(vmd0) at={vdd-0.35}
.meas dc cp_up_00_hi_ua param='-iu00_hi*1e6'
.meas dc cp_dn_00_hi_ua param='id00_hi*1e6'
.meas dc cp_mismatch_00_hi_pct param='200*(-iu00_hi-id00_hi)/(-iu00_hi+id00_hi)'
.meas dc iu01_lo find i(vmu1) at=0.35
.meas dc id01_lo find i(vmd1) at=0.35
.meas dc cp_up_01_lo_ua param='-iu01_lo*1e6'
.meas dc cp_dn_01_lo_ua param='id01_lo*1e6'
.meas dc cp_mismatch_01_lo_pct param='200*(-iu01_lo-id01_lo)/(-iu01_lo+id01_lo)'
.meas dc iu01_mid find i(vmu1) at={vdd/2}
.meas dc id01_mid find i(vmd1) at={vdd/2}
.meas dc cp_up_01_mid_ua param='-iu01_mid*1e6'
.meas dc cp_dn_01_mid_ua param='id01_mid*1e6'
.meas dc cp_mismatch_01_mid_pct param='200*(-iu01_mid-id01_mid)/(-iu01_mid+id01_mid)'
.meas dc iu01_hi find i(vmu1) at={vdd-0.35}
.meas dc id01_hi find i(vmd1) at={vdd-0.35}
.meas dc cp_up_01_hi_ua param='-iu01_hi*1e6'
.meas dc cp_dn_01_hi_ua param='id01_hi*1e6'
.meas dc cp_mismatch_01_hi_pct param='200*(-iu01_hi-id01_hi)/(-iu01_hi+id01_hi)'
.meas dc iu10_lo find i(vmu2) at=0.35
.meas dc id10_lo find i(vmd2) at=0.35
.meas dc cp_up_10_lo_ua param='-iu10_lo*1e6'
.meas dc cp_dn_10_lo_ua param='id10_lo*1e6'
.meas dc cp_mismatch_10_lo_pct param='200*(-iu10_lo-id10_lo)/(-iu10_lo+id10_lo)'
.meas dc iu10_mid find i(vmu2) at={vdd/2}
.meas dc id10_mid find i(vmd2) at={vdd/2}
.meas dc cp_up_10_mid_ua param='-iu10_mid*1e6'
.meas dc cp_dn_10_mid_ua param='id10_mid*1e6'
.meas dc cp_mismatch_10_mid_pct param='200*(-iu10_mid-id10_mid)/(-iu10_mid+id10_mid)'
.meas dc iu10_hi find i(vmu2) at={vdd-0.35}
.meas dc id10_hi find i(vmd2) at={vdd-0.35}
.meas dc cp_up_10_hi_ua param='-iu10_hi*1e6'
.meas dc cp_dn_10_hi_ua param='id10_hi*1e6'
.meas dc cp_mismatch_10_hi_pct param='200*(-iu10_hi-id10_hi)/(-iu10_hi+id10_hi)'
.meas dc iu11_lo find i(vmu3) at=0.35
.meas dc id11_lo find i(vmd3) at=0.35
.meas dc cp_up_11_lo_ua param='-iu11_lo*1e6'
.meas dc cp_dn_11_lo_ua param='id11_lo*1e6'
.meas dc cp_mismatch_11_lo_pct param='200*(-iu11_lo-id11_lo)/(-iu11_lo+id11_lo)'
.meas dc iu11_mid find i(vmu3) at={vdd/2}
.meas dc id11_mid find i(vmd3) at={vdd/2}
.meas dc cp_up_11_mid_ua param='-iu11_mid*1e6'
.meas dc cp_dn_11_mid_ua param='id11_mid*1e6'
.meas dc cp_mismatch_11_mid_pct param='200*(-iu11_mid-id11_mid)/(-iu11_mid+id11_mid)'
.meas dc iu11_hi find i(vmu3) at={vdd-0.35}
.meas dc id11_hi find i(vmd3) at={vdd-0.35}
.meas dc cp_up_11_hi_ua param='-iu11_hi*1e6'
.meas dc cp_dn_11_hi_ua param='id11_hi*1e6'
.meas dc cp_mismatch_11_hi_pct param='200*(-iu11_hi-id11_hi)/(-iu11_hi+id11_hi)'
.meas dc ip_mid find i(vmp) at={vdd/2}
.meas dc cp_preset_na param='abs(ip_mid)*1e9'
.meas dc i_supply find i(vdd) at={vdd/2}

.control
echo "cp_dc: figures from the schematic, the pump and detector extracted unless run with --schematic"
run
.endc
.end
