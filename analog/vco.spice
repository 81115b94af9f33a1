* five-stage starved ring with cap bands
*
* Wire loads: 0.1 fF/um over an estimated 70 um x 30 um block. Ring nodes
* run about 40 um (4 fF), the return from the last stage about 60 um (6 fF),
* the bias and control lines span the ring (7 fF), local nets 1 to 2 fF.

.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT

* pmos bias from a quarter-size replica of one stage's nmos starving pair
* 1 um at 0.6 V: 35 uA, gm/ID 7 (L=0.26u), so the mirror tracks the nmos side at 1:4
Xnrc pbias VCTRL rsrc VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* offset replica, a quarter of the stage offset device
Xnro pbias VDD rsrc VSS sg13_lv_nmos w=0.25u l=0.26u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
* enable switch, 4x wider than the replica so it drops under 20 mV
Xnen rsrc EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* diode, a quarter of the 16 um stage pmos
Xpdio pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* holds pbias at VDD while EN is low, so no bias current flows
Xpen pbias EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 96 fF to VDD keeps the ring's kick off pbias and tracks supply steps
Xcpb pbias VDD cap_cmim w=8u l=8u
Cw_pbias pbias VSS 7f
Cw_vctrl VCTRL VSS 7f
Cw_rsrc rsrc VSS 1f

* stage 1, NAND with EN so that EN low holds ring1 high and the ring static
* pmos starving device 16 um, 4x the diode; offset 2 um, gate at VSS, sets the low end of each band
* inverter at Lmin: at L=0.26u the top band reached only 563 MHz at ss_1v14_125c
* nmos starving device 4 um at L=0.26u for flicker (gm/ID 7 at 0.6 V); offset 1 um, gate at VDD
Xps1 sp1 pbias VDD VDD sg13_lv_pmos w=16u l=0.26u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpo1 sp1 VSS VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpi1 ring1 ring5 sp1 VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xni1 ring1 ring5 se1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* enable series device 2x the inverter nmos; pull-up small, it only holds a static node
Xne1 se1 EN sn1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpe1 ring1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw_se1 se1 VSS 1f
Xns1 sn1 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xno1 sn1 VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* band caps 14, 28, 56 fF (cap_cmim 1.5 fF/um2) with nmos switches to VSS at 1, 2, 4 um;
* 1 um at Lmin is about 1.5 kohm, 21 ps with 14 fF against a 200 ps stage delay
Xcb0_1 ring1 cb0_1 cap_cmim w=3.06u l=3.06u
Xsb0_1 cb0_1 BAND0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb1_1 ring1 cb1_1 cap_cmim w=4.32u l=4.32u
Xsb1_1 cb1_1 BAND1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcb2_1 ring1 cb2_1 cap_cmim w=6.11u l=6.11u
Xsb2_1 cb2_1 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpb1 dum1 ring1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb1 dum1 ring1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ring1 ring1 VSS 4f
Cw_sp1 sp1 VSS 1f
Cw_sn1 sn1 VSS 1f
Cw_cb0_1 cb0_1 VSS 1f
Cw_cb1_1 cb1_1 VSS 1f
Cw_cb2_1 cb2_1 VSS 1f
Cw_dum1 dum1 VSS 1f

* stage 2
Xps2 sp2 pbias VDD VDD sg13_lv_pmos w=16u l=0.26u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpo2 sp2 VSS VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpi2 ring2 ring1 sp2 VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xni2 ring2 ring1 sn2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xns2 sn2 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xno2 sn2 VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb0_2 ring2 cb0_2 cap_cmim w=3.06u l=3.06u
Xsb0_2 cb0_2 BAND0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb1_2 ring2 cb1_2 cap_cmim w=4.32u l=4.32u
Xsb1_2 cb1_2 BAND1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcb2_2 ring2 cb2_2 cap_cmim w=6.11u l=6.11u
Xsb2_2 cb2_2 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpb2 dum2 ring2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb2 dum2 ring2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ring2 ring2 VSS 4f
Cw_sp2 sp2 VSS 1f
Cw_sn2 sn2 VSS 1f
Cw_cb0_2 cb0_2 VSS 1f
Cw_cb1_2 cb1_2 VSS 1f
Cw_cb2_2 cb2_2 VSS 1f
Cw_dum2 dum2 VSS 1f

* stage 3
Xps3 sp3 pbias VDD VDD sg13_lv_pmos w=16u l=0.26u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpo3 sp3 VSS VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpi3 ring3 ring2 sp3 VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xni3 ring3 ring2 sn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xns3 sn3 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xno3 sn3 VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb0_3 ring3 cb0_3 cap_cmim w=3.06u l=3.06u
Xsb0_3 cb0_3 BAND0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb1_3 ring3 cb1_3 cap_cmim w=4.32u l=4.32u
Xsb1_3 cb1_3 BAND1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcb2_3 ring3 cb2_3 cap_cmim w=6.11u l=6.11u
Xsb2_3 cb2_3 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* output buffer first inverter; the other stages carry an equal dummy
Xpb3 buf ring3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb3 buf ring3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ring3 ring3 VSS 4f
Cw_sp3 sp3 VSS 1f
Cw_sn3 sn3 VSS 1f
Cw_cb0_3 cb0_3 VSS 1f
Cw_cb1_3 cb1_3 VSS 1f
Cw_cb2_3 cb2_3 VSS 1f

* stage 4
Xps4 sp4 pbias VDD VDD sg13_lv_pmos w=16u l=0.26u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpo4 sp4 VSS VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpi4 ring4 ring3 sp4 VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xni4 ring4 ring3 sn4 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xns4 sn4 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xno4 sn4 VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb0_4 ring4 cb0_4 cap_cmim w=3.06u l=3.06u
Xsb0_4 cb0_4 BAND0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb1_4 ring4 cb1_4 cap_cmim w=4.32u l=4.32u
Xsb1_4 cb1_4 BAND1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcb2_4 ring4 cb2_4 cap_cmim w=6.11u l=6.11u
Xsb2_4 cb2_4 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpb4 dum4 ring4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb4 dum4 ring4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ring4 ring4 VSS 4f
Cw_sp4 sp4 VSS 1f
Cw_sn4 sn4 VSS 1f
Cw_cb0_4 cb0_4 VSS 1f
Cw_cb1_4 cb1_4 VSS 1f
Cw_cb2_4 cb2_4 VSS 1f
Cw_dum4 dum4 VSS 1f

* stage 5
Xps5 sp5 pbias VDD VDD sg13_lv_pmos w=16u l=0.26u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xpo5 sp5 VSS VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpi5 ring5 ring4 sp5 VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xni5 ring5 ring4 sn5 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xns5 sn5 VCTRL VSS VSS sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xno5 sn5 VDD VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb0_5 ring5 cb0_5 cap_cmim w=3.06u l=3.06u
Xsb0_5 cb0_5 BAND0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcb1_5 ring5 cb1_5 cap_cmim w=4.32u l=4.32u
Xsb1_5 cb1_5 BAND1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xcb2_5 ring5 cb2_5 cap_cmim w=6.11u l=6.11u
Xsb2_5 cb2_5 BAND2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xpb5 dum5 ring5 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb5 dum5 ring5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Cw_ring5 ring5 VSS 6f
Cw_sp5 sp5 VSS 1f
Cw_sn5 sn5 VSS 1f
Cw_cb0_5 cb0_5 VSS 1f
Cw_cb1_5 cb1_5 VSS 1f
Cw_cb2_5 cb2_5 VSS 1f
Cw_dum5 dum5 VSS 1f

* output inverter, 2.5x the first, for about 15 fF of divider, buffer and wire;
* p/n 2.5 puts both trip points near vdd/2 for the duty cycle
Xpout OUT buf VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u
Xnout OUT buf VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Cw_buf buf VSS 2f
Cw_out OUT VSS 3f

.ends vco
