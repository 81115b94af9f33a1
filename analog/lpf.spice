* loop filter with preset
*
* Wire loads: 0.1 fF/um of Metal2 over the filter's estimated 200 um x 130 um
* footprint, so 10 fF on VCTRL (routed to the oscillator) and 5 fF on the
* preset nets.

.subckt lpf VDD VSS VCTRL PRESET EN

* zero resistor R = 13.5 k
* rppd 4 um wide, wide to match the bias resistor: four 96 um legs read 24.8 k at typical, so four 51.7 um legs.
* R sets the loop's gain with the pump's gain in lock, 1.5 to 1.8 times the pump's held current: 13.5 k puts
* the crossover near 1.6 MHz at typical on code 00, and C1 with it holds the zero near 370 kHz.
Xr1 VCTRL r1 VSS rppd w=4u l=51.7u b=0
Xr2 r1 r2 VSS rppd w=4u l=51.7u b=0
Xr3 r2 r3 VSS rppd w=4u l=51.7u b=0
Xr4 r3 C1 VSS rppd w=4u l=51.7u b=0

* C1 = 32 pF
* cap_cmim 1.5 fF/um2: twenty-two 31 um squares, 1.46 pF each with fringe
Xc1a C1 VSS cap_cmim w=31u l=31u
Xc1b C1 VSS cap_cmim w=31u l=31u
Xc1c C1 VSS cap_cmim w=31u l=31u
Xc1d C1 VSS cap_cmim w=31u l=31u
Xc1e C1 VSS cap_cmim w=31u l=31u
Xc1f C1 VSS cap_cmim w=31u l=31u
Xc1g C1 VSS cap_cmim w=31u l=31u
Xc1h C1 VSS cap_cmim w=31u l=31u
Xc1i C1 VSS cap_cmim w=31u l=31u
Xc1j C1 VSS cap_cmim w=31u l=31u
Xc1k C1 VSS cap_cmim w=31u l=31u
Xc1l C1 VSS cap_cmim w=31u l=31u
Xc1m C1 VSS cap_cmim w=31u l=31u
Xc1n C1 VSS cap_cmim w=31u l=31u
Xc1o C1 VSS cap_cmim w=31u l=31u
Xc1p C1 VSS cap_cmim w=31u l=31u
Xc1q C1 VSS cap_cmim w=31u l=31u
Xc1r C1 VSS cap_cmim w=31u l=31u
Xc1s C1 VSS cap_cmim w=31u l=31u
Xc1t C1 VSS cap_cmim w=31u l=31u
Xc1u C1 VSS cap_cmim w=31u l=31u
Xc1v C1 VSS cap_cmim w=31u l=31u

* ripple capacitor C2 = 0.8 pF, C1/40
* 23.8 um square: 566 um2
Xc2 VCTRL VSS cap_cmim w=23.8u l=23.8u

* preset inverter
* minimum inverter, it only drives the switch gates
XPinv presetb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNinv presetb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* divider enable: on only while PRESET and EN are both high, so that the IP draws no divider current
* while it is off (PRESET is high whenever EN is low); minimum gates, they drive only the two leg switches
XPna pen_b PRESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPnb pen_b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNna pen_b PRESET pna VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNnb pna EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPpe pen pen_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNpe pen pen_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* preset divider, on only during preset with EN high
* 0.475 vdd, the middle of the narrowest window (0.35 to 0.79 V at 1.14 V) at
* both supply ends once the ring's small supply pushing is counted, so that a
* band searched at any supply keeps room on both sides. 4.4 k over 4.0 k of rppd
* (4 um wide) set it from 2.1 k; the divider draws 140 uA while on.
XPtop top pen_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
Xrtop top mid VSS rppd w=4u l=67.2u b=0
Xrbot mid bot VSS rppd w=4u l=60.8u b=0
XNbot bot pen VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* 20 um PMOS and 10 um NMOS put about 60 ohm each in the legs, so the divider stays within 1 % of its ratio

* preset switches to VCTRL and to C1
* transmission gates about 0.8 k at mid-supply (gm/ID 5 at L=0.13u), so each node is driven from under 3 k
XNsv mid PRESET VCTRL VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPsv mid presetb VCTRL VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XNsc mid PRESET C1 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPsc mid presetb C1 VDD sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire loads
Cw_vctrl VCTRL VSS 10f
Cw_c1 C1 VSS 5f
Cw_mid mid VSS 5f
Cw_presetb presetb VSS 5f
Cw_pen_b pen_b VSS 2f
Cw_pen pen VSS 2f
Cw_pna pna VSS 0.5f

.ends lpf
