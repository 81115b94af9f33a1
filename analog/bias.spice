* beta-multiplier bias
*
* Wire loads: 0.1 fF/um over a block about 80 um x 60 um (the resistor legs
* set its size), so 5 fF on the nets that cross it and 2 fF on local nets.

.subckt bias VDD VSS EN IREF

* enable inverter
XPinv enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNinv enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* PMOS mirror, one unit current I = 1.2 Ut ln(7) / R, about 2.2 uA, in each leg
* gm/ID 11 at L=2u: 0.64 uA/um, so 3.5 um; long for matching and output resistance
XP1 a b VDD VDD sg13_lv_pmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XP2 b b VDD VDD sg13_lv_pmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XP3 bc b VDD VDD sg13_lv_pmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XP4 d4 b VDD VDD sg13_lv_pmos w=3.5u l=2u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u

* weak-inversion pair, K = 7
* gm/ID 27 at L=1u: 0.15 uA/um, so 15 um a unit
* With the bulk at VSS the drop on R is Ut ln K in theory; these models give about 1.2 Ut ln K.
XN1 a a VSS VSS sg13_lv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XN2 x a r VSS sg13_lv_nmos w=105u l=1u ng=7 ad=22.2p as=22.2p pd=123u ps=123u

* cascode on the wide device
* holds its drain near the diode's Vgs, because gm/gds is only 35 to 45 at L=1u
XN2c b bc x VSS sg13_lv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* cascode bias: a unit diode under a quarter-width one
* The quarter width adds n Ut ln 4, about the drop on R, so XN2's drain sits
* within 30 mV of XN1's and the output units keep 0.15 V or more at 125 C.
XN3b bc bc m VSS sg13_lv_nmos w=3.75u l=1u ng=1 ad=1.275p as=1.275p pd=8.18u ps=8.18u
XN3a m m VSS VSS sg13_lv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u

* resistor, silicided poly, so that the pump current holds over temperature
* The drop on R is PTAT, so a resistor whose value rises with T as fast keeps
* Iunit, and with it the loop's gain, nearly flat: rsil rises 3100 ppm/K,
* about 1/T at 25 C, where the rppd of the filter moves 170 ppm/K. With rppd
* here the pump current rose 1.7 times from -40 to 125 C and the loop's
* bandwidth left its window at fast transistors and 125 C.
* 4 legs of 0.5 um x 530 um (10 runs of 52.35 um, 9 bends), about 29 k, which
* keep about 2.2 uA a leg and 4.4 uA on IREF at typical, the pump's unit.
XR1 r r1 VSS rsil w=0.5u l=52.35u b=9
XR2 r1 r2 VSS rsil w=0.5u l=52.35u b=9
XR3 r2 r3 VSS rsil w=0.5u l=52.35u b=9
XR4 r3 VSS VSS rsil w=0.5u l=52.35u b=9

* output mirror, 1 : 2 to Iunit, wide-swing cascode
* gm/ID 13 at L=2u: about 1.1 uA/um, so 2 um a unit; the output unit is repeated
XN4 f4 d4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN5a f5 d4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XN5b f5 d4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* cascodes in weak inversion, gm/ID 27 at L=0.5u: 0.32 uA/um, so 7 um a unit
XN4c d4 bc f4 VSS sg13_lv_nmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XN6a IREF bc f5 VSS sg13_lv_nmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XN6b IREF bc f5 VSS sg13_lv_nmos w=7u l=0.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* start-up
* While a sits low the sense node s rises and XS2 pulls b into a, which starts
* both legs. At the working point XS1, a unit device, holds s within 20 mV of
* VSS against the 0.15 um x 10 um pull-up.
XPs s enb VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XS1 s a VSS VSS sg13_lv_nmos w=15u l=1u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u
XS2 b s a VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* off state: mirror gates to the rails, start-up held off
XPen b EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNen a enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNoffs s enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNoffc bc enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNoffd d4 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
Cw_a a VSS 5f
Cw_b b VSS 5f
Cw_bc bc VSS 5f
Cw_x x VSS 2f
Cw_r r VSS 2f
Cw_m m VSS 2f
Cw_d4 d4 VSS 2f
Cw_f4 f4 VSS 2f
Cw_f5 f5 VSS 2f
Cw_s s VSS 2f
Cw_enb enb VSS 2f

.ends bias
