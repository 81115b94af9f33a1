* five-stage starved ring, linear bias and graded bands
*
* Drawn in layout/vco.py and simulated from its extraction, so this netlist
* carries no wire loads.

.subckt vco VDD VSS VCTRL EN BAND0 BAND1 BAND2 OUT PRESET

* bias current, I = Ifix + In(VCTRL) - Ip(VCTRL) - Isub, into the pmos diode
* The stage current follows I, so Kvco/f = (dI/dVCTRL) / I in every band. Each
* V-to-I is degenerated on rppd to stay linear, and the two sides overlap: near
* the bottom of the window the nmos is close to threshold (cold slow corner) and
* the pmos carries the slope, near the top the pmos fades and the nmos carries it.
* VCTRL sees gates only. rppd at 260 ohm/sq: Rn 2.2 k, Rp 11.6 k.
*
* A held band must follow the die's temperature and supply, so the fixed part of
* I comes from a reference of its own and not from the rail. Ifix is a
* Vgs-over-R current whose slope, about -700 ppm/C, cancels the stage's own rise
* with temperature (+350 to +650 ppm/C at a fixed current). Isub, a pmos held on
* from VSS, takes current back as the supply rises, against the rise of the
* stage and of Ifix with the supply. At 500 MHz the ring moves -88 to +238 ppm/C
* and -12 to +7 %/V over the three corners.
*
* Noise on pbias and nbias reaches all five stages at once and sets the ring's
* jitter, so Ifix is filtered (below) and the bias runs at 0.8 of a stage's current (mirrors 1:1.23) and each
* diode and its copy is three 0.26 um devices in series. A stack has the flicker
* noise of a 0.78 um device and keeps the threshold of the 0.26 um stage devices.
* A single long device does not: into the 0.26 um stage nmos, a 0.52 um diode
* moved the mirror ratio 2.2 times over the corners and the cold and hot
* crossings, the stack 1.2 times.
* diode, 1:1.23 to the stage pmos
Xpd1 pbias pbias pd1 VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
Xpd2 pd1 pbias pd2 VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
Xpd3 pd2 pbias VDD VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
* wide, so that it starts low in the window at the cold slow corner
Xn1 pbias VCTRL sn VSS sg13_lv_nmos w=24u l=0.26u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u
Xrn sn bot VSS rppd w=3u l=25u b=0
Xrp VDD sp VSS rppd w=3u l=134.6u b=0
* about a fifth of the nmos side's gain
Xp1 pbias VCTRL sp VDD sg13_lv_pmos w=37.2u l=0.26u ng=12 ad=7.068p as=7.998p pd=41.76u ps=48.56u
* enable: opens the V-to-I paths, so no current flows while EN is low
* about 10 mV, part of the degeneration
Xen bot EN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u

* Ifix, about 750 uA: 13 times the reference through a degenerated mirror
* 0.15 V on each source resistor holds the ratio against the drain's swing with the supply.
* The reference's own noise would reach all five stages 13 times over, so Xfix's gate, ndf, sits
* behind Rf and Cf (450 k, 5 pF, a pole near 60 kHz). The last resistor before a gate sets the
* filtered noise, as sqrt(4kT/Rf) over the capacitor's reactance, so both are large.
Xfix pbias ndf sdf VSS sg13_lv_nmos w=100u l=0.5u ng=16 ad=19p as=24p pd=110.4u ps=120.5u
Xrdf sdf VSS VSS rppd w=8u l=6u b=0
* The mirror input runs at eight times the reference, so that it charges Cf through the preset switch
* within 80 ns of enable at the three corners; it keeps the reference's current density.
Xpo nd0 q VDD VDD sg13_lv_pmos w=192u l=1u ng=32 ad=36.48p as=38.4p pd=214.4u ps=222.2u
Xnd0 nd0 nd0 sdn VSS sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=11.52p pd=53.2u ps=58.1u
Xrdn sdn VSS VSS rppd w=24u l=26.3u b=0

* gate filter, seven 64 k bars
Xrf1 nd0 rf1 VSS rppd w=0.5u l=123.6u b=0
Xrf2 rf1 rf2 VSS rppd w=0.5u l=123.6u b=0
Xrf3 rf2 rf3 VSS rppd w=0.5u l=123.6u b=0
Xrf4 rf3 rf4 VSS rppd w=0.5u l=123.6u b=0
Xrf5 rf4 rf5 VSS rppd w=0.5u l=123.6u b=0
Xrf6 rf5 rf6 VSS rppd w=0.5u l=123.6u b=0
Xrf7 rf6 ndf VSS rppd w=0.5u l=123.6u b=0
Xcf ndf VSS cap_cmim w=57.5u l=57.5u

* Preset switch: shorts Rf while PRESET is high, from enable through the band search, so that the
* searched counts see the settled current. The pmos at 1.5 times the nmos cancels most of their
* channel charge when PRESET falls.
Xtn nd0 PRESET ndf VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=2.4p pd=11.52u ps=15.04u
Xtp nd0 presetb ndf VDD sg13_lv_pmos w=15u l=0.13u ng=3 ad=2.4p as=3.3p pd=17.04u ps=21.04u
Xpip presetb PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpin presetb PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Isub, about 490 uA at 1.2 V; its 1.0 k sets the supply slope
Xsub pbias VSS ssub VDD sg13_lv_pmos w=160u l=0.26u ng=32 ad=30.4p as=38.4p pd=176.4u ps=192.5u
Xrsub VDD ssub VSS rppd w=3u l=12u b=0

* reference, I = Vgs(Xr1) / Rr, about 57 uA
* Xr1 at 4.8 uA/um puts the current's slope at about -700 ppm/C; denser runs toward zero
Xr1 y x VSS VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=2.88p pd=13.6u ps=14.9u
Xrr x rb VSS rppd w=3u l=78u b=0
* opens the reference's loop while EN is low; a pull on q alone loses to the running loop
Xenr rb EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=1.92p pd=9.2u ps=10.1u
* wide, so that y stays clear of the mirror at 1.14 V and -40 C
Xr2 q y x VSS sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.12p as=11.52p pd=53.2u ps=58.1u
Xpa q q VDD VDD sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=5.76p pd=26.8u ps=29.3u
Xpb y q VDD VDD sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=5.76p pd=26.8u ps=29.3u

* start-up: s rises while x is low and pulls the mirror on; Xsu2 holds s near VSS once x is up.
* A weak pull on q starts the mirror without an overshoot that would take 30 ns to die away.
Xeip enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xein enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xsu1 s enb VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xsu2 s x VSS VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=3.84p pd=18u ps=19.7u
Xsu3 q s VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* off state
Xofq q EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xofx x enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xofy y enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xofs s enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xofn nd0 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* nmos bias: a copy of the diode into an nmos diode, 1:1.23 to the stage nmos
Xpc1 nbias pbias pc1 VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
Xpc2 pc1 pbias pc2 VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
Xpc3 pc2 pbias VDD VDD sg13_lv_pmos w=156u l=0.26u ng=30 ad=29.64p as=31.2p pd=167.4u ps=178.4u
Xnd1 nbias nbias nd1 VSS sg13_lv_nmos w=76u l=0.26u ng=16 ad=14.44p as=15.87p pd=82.08u ps=92.18u
Xnd2 nd1 nbias nd2 VSS sg13_lv_nmos w=76u l=0.26u ng=16 ad=14.44p as=15.87p pd=82.08u ps=92.18u
Xnd3 nd2 nbias VSS VSS sg13_lv_nmos w=76u l=0.26u ng=16 ad=14.44p as=15.87p pd=82.08u ps=92.18u

* band decode
* Seven capacitors a stage: a, b and c on BAND0, BAND1 and BAND2 through nmos
* switches, and d, e, f and g on the products b1 b2, b0 b2, b0 b1 and b0 b1 b2
* through pmos switches to VDD, driven active low by these nand gates.
* d_n = not(b1 b2)
Xddpa d_n BAND1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xddpb d_n BAND2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xddna d_n BAND1 ddn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xddnb ddn BAND2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* e_n = not(b0 b2)
Xdepa e_n BAND0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdepb e_n BAND2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdena e_n BAND0 den VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdenb den BAND2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* f_n = not(b0 b1)
Xdfpa f_n BAND0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdfpb f_n BAND1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdfna f_n BAND0 dfn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdfnb dfn BAND1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
* g_n = not(b0 b1 b2)
Xdgpa g_n BAND0 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdgpb g_n BAND1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdgpc g_n BAND2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdgna g_n BAND0 dg1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdgnb dg1 BAND1 dg2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Xdgnc dg2 BAND2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* stage 1, NAND with EN, so EN low holds ring1 high and the ring static
* Starving devices at 2 Lmin for flicker, inverters at Lmin for speed.
Xps1 sp1 pbias VDD VDD sg13_lv_pmos w=64u l=0.26u ng=20 ad=12.16p as=13.12p pd=71.6u ps=78.6u
Xpi1 ring1 ring5 sp1 VDD sg13_lv_pmos w=16u l=0.13u ng=6 ad=3.04p as=3.84p pd=18.28u ps=24.21u
Xni1 ring1 ring5 se1 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* twice the inverter nmos
Xne1 se1 EN sn1 VSS sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
* holds a static node only
Xpe1 ring1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* with EN low every other stage is held too, at the level that stage 1 sets, so that no ring
* node floats between off devices and no inverter behind it conducts
Xpe2 ring2 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpe3 ring3 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpe4 ring4 enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpe5 ring5 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xns1 sn1 nbias VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
* The drawn stage carries about 94 fF of its own at the slow corner (25 fF of it
* wiring), so z, 4.5 fF and always on, is only a trim: it puts code 0 at the
* slow corner's window top near 660 MHz (696 MHz extracted).
* Band capacitors a to g, 2 to 44 fF, solved by model/band_plan.py from the
* extracted ring's tuning at the slow corner so that every code sits 1.10 below
* the one before at mid-window; their sums over the codes run nearly geometric,
* which binary weights cannot do. Fine steps leave a held band the most room for
* drift. f sits at the smallest MIM the kit allows (1.145 um square, MIM.f).
* Switches at 11 fF/um (nmos) and 5.5 fF/um (pmos) keep each RC at 15 to 20 ps,
* against a stage delay of 75 ps or more.
Xcz1 ring1 VSS cap_cmim w=1.670u l=1.670u
Xca1 ring1 ca1 cap_cmim w=2.450u l=2.450u
Xsa1 ca1 BAND0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
Xcb1 ring1 cb1 cap_cmim w=3.570u l=3.570u
Xsb1 cb1 BAND1 VSS VSS sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
Xcc1 ring1 cc1 cap_cmim w=5.355u l=5.355u
Xsc1 cc1 BAND2 VSS VSS sg13_lv_nmos w=3.99u l=0.13u ng=2 ad=0.7581p as=1.357p pd=4.75u ps=9.34u
Xcd1 ring1 cd1 cap_cmim w=2.565u l=2.565u
Xsd1 cd1 d_n VDD VDD sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u
Xce1 ring1 ce1 cap_cmim w=1.805u l=1.805u
Xse1 ce1 e_n VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
Xcf1 ring1 cf1 cap_cmim w=1.145u l=1.145u
Xsf1 cf1 f_n VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
Xcg1 ring1 cg1 cap_cmim w=1.355u l=1.355u
Xsg1 cg1 g_n VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
Xpb1 dum1 ring1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb1 dum1 ring1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* stage 2
Xps2 sp2 pbias VDD VDD sg13_lv_pmos w=64u l=0.26u ng=20 ad=12.16p as=13.12p pd=71.6u ps=78.6u
Xpi2 ring2 ring1 sp2 VDD sg13_lv_pmos w=16u l=0.13u ng=6 ad=3.04p as=3.84p pd=18.28u ps=24.21u
Xni2 ring2 ring1 sn2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Xns2 sn2 nbias VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
Xcz2 ring2 VSS cap_cmim w=1.670u l=1.670u
Xca2 ring2 ca2 cap_cmim w=2.450u l=2.450u
Xsa2 ca2 BAND0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
Xcb2 ring2 cb2 cap_cmim w=3.570u l=3.570u
Xsb2 cb2 BAND1 VSS VSS sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
Xcc2 ring2 cc2 cap_cmim w=5.355u l=5.355u
Xsc2 cc2 BAND2 VSS VSS sg13_lv_nmos w=3.99u l=0.13u ng=2 ad=0.7581p as=1.357p pd=4.75u ps=9.34u
Xcd2 ring2 cd2 cap_cmim w=2.565u l=2.565u
Xsd2 cd2 d_n VDD VDD sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u
Xce2 ring2 ce2 cap_cmim w=1.805u l=1.805u
Xse2 ce2 e_n VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
Xcf2 ring2 cf2 cap_cmim w=1.145u l=1.145u
Xsf2 cf2 f_n VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
Xcg2 ring2 cg2 cap_cmim w=1.355u l=1.355u
Xsg2 cg2 g_n VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
Xpb2 dum2 ring2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb2 dum2 ring2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* stage 3
Xps3 sp3 pbias VDD VDD sg13_lv_pmos w=64u l=0.26u ng=20 ad=12.16p as=13.12p pd=71.6u ps=78.6u
Xpi3 ring3 ring2 sp3 VDD sg13_lv_pmos w=16u l=0.13u ng=6 ad=3.04p as=3.84p pd=18.28u ps=24.21u
Xni3 ring3 ring2 sn3 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Xns3 sn3 nbias VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
Xcz3 ring3 VSS cap_cmim w=1.670u l=1.670u
Xca3 ring3 ca3 cap_cmim w=2.450u l=2.450u
Xsa3 ca3 BAND0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
Xcb3 ring3 cb3 cap_cmim w=3.570u l=3.570u
Xsb3 cb3 BAND1 VSS VSS sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
Xcc3 ring3 cc3 cap_cmim w=5.355u l=5.355u
Xsc3 cc3 BAND2 VSS VSS sg13_lv_nmos w=3.99u l=0.13u ng=2 ad=0.7581p as=1.357p pd=4.75u ps=9.34u
Xcd3 ring3 cd3 cap_cmim w=2.565u l=2.565u
Xsd3 cd3 d_n VDD VDD sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u
Xce3 ring3 ce3 cap_cmim w=1.805u l=1.805u
Xse3 ce3 e_n VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
Xcf3 ring3 cf3 cap_cmim w=1.145u l=1.145u
Xsf3 cf3 f_n VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
Xcg3 ring3 cg3 cap_cmim w=1.355u l=1.355u
Xsg3 cg3 g_n VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
* output tap, first inverter; every other stage carries an equal dummy
* nmos at 0.8u puts the tap's threshold where the output duty cycle is 50 %
* (0.6u gave 49.2 %)
Xpb3 buf ring3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb3 buf ring3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* stage 4
Xps4 sp4 pbias VDD VDD sg13_lv_pmos w=64u l=0.26u ng=20 ad=12.16p as=13.12p pd=71.6u ps=78.6u
Xpi4 ring4 ring3 sp4 VDD sg13_lv_pmos w=16u l=0.13u ng=6 ad=3.04p as=3.84p pd=18.28u ps=24.21u
Xni4 ring4 ring3 sn4 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Xns4 sn4 nbias VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
Xcz4 ring4 VSS cap_cmim w=1.670u l=1.670u
Xca4 ring4 ca4 cap_cmim w=2.450u l=2.450u
Xsa4 ca4 BAND0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
Xcb4 ring4 cb4 cap_cmim w=3.570u l=3.570u
Xsb4 cb4 BAND1 VSS VSS sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
Xcc4 ring4 cc4 cap_cmim w=5.355u l=5.355u
Xsc4 cc4 BAND2 VSS VSS sg13_lv_nmos w=3.99u l=0.13u ng=2 ad=0.7581p as=1.357p pd=4.75u ps=9.34u
Xcd4 ring4 cd4 cap_cmim w=2.565u l=2.565u
Xsd4 cd4 d_n VDD VDD sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u
Xce4 ring4 ce4 cap_cmim w=1.805u l=1.805u
Xse4 ce4 e_n VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
Xcf4 ring4 cf4 cap_cmim w=1.145u l=1.145u
Xsf4 cf4 f_n VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
Xcg4 ring4 cg4 cap_cmim w=1.355u l=1.355u
Xsg4 cg4 g_n VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
Xpb4 dum4 ring4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb4 dum4 ring4 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* stage 5
Xps5 sp5 pbias VDD VDD sg13_lv_pmos w=64u l=0.26u ng=20 ad=12.16p as=13.12p pd=71.6u ps=78.6u
Xpi5 ring5 ring4 sp5 VDD sg13_lv_pmos w=16u l=0.13u ng=6 ad=3.04p as=3.84p pd=18.28u ps=24.21u
Xni5 ring5 ring4 sn5 VSS sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
Xns5 sn5 nbias VSS VSS sg13_lv_nmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
Xcz5 ring5 VSS cap_cmim w=1.670u l=1.670u
Xca5 ring5 ca5 cap_cmim w=2.450u l=2.450u
Xsa5 ca5 BAND0 VSS VSS sg13_lv_nmos w=0.85u l=0.13u ng=1 ad=0.289p as=0.289p pd=2.38u ps=2.38u
Xcb5 ring5 cb5 cap_cmim w=3.570u l=3.570u
Xsb5 cb5 BAND1 VSS VSS sg13_lv_nmos w=1.79u l=0.13u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u
Xcc5 ring5 cc5 cap_cmim w=5.355u l=5.355u
Xsc5 cc5 BAND2 VSS VSS sg13_lv_nmos w=3.99u l=0.13u ng=2 ad=0.7581p as=1.357p pd=4.75u ps=9.34u
Xcd5 ring5 cd5 cap_cmim w=2.565u l=2.565u
Xsd5 cd5 d_n VDD VDD sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u
Xce5 ring5 ce5 cap_cmim w=1.805u l=1.805u
Xse5 ce5 e_n VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.3196p as=0.3196p pd=2.56u ps=2.56u
Xcf5 ring5 cf5 cap_cmim w=1.145u l=1.145u
Xsf5 cf5 f_n VDD VDD sg13_lv_pmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
Xcg5 ring5 cg5 cap_cmim w=1.355u l=1.355u
Xsg5 cg5 g_n VDD VDD sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1836p as=0.1836p pd=1.76u ps=1.76u
Xpb5 dum5 ring5 VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xnb5 dum5 ring5 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* output inverter, 2.5x the first, for about 15 fF of divider, buffer and wire;
* p/n 2.5 puts both trip points near vdd/2 for the duty cycle
Xpout OUT buf VDD VDD sg13_lv_pmos w=3.8u l=0.13u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u
Xnout OUT buf VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

.ends vco
