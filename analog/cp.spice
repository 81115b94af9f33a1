* charge pump, source-switched unit legs
*
* Drawn in layout/pfdcp.py. The benches simulate the extraction, which carries
* the wiring.

.subckt cp VDD VSS UP UPB DN DNB ICP0 ICP1 PRESET IREF OUT

* reference diode, gate line IREF
* Unit pmos at gm/ID 10, L=0.5u: 2.9 uA/um, so 1.5u for 4.375 uA at vsg 0.54 V.
* L=0.5u for gm/gds 90, so the up current moves 3 % over half the window.
* The replica is one unit's enable and switch, the same drop as every unit.
XPre re VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPrr pr VSS re VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPdio IREF IREF pr VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xcbp IREF VDD cap_cmim w=36.5u l=36.5u

* down bias, unit mirrored into a low-voltage cascode diode
* Unit nmos at gm/ID 12, L=0.5u: 6.0 uA/um, so 0.75u at vgs 0.41 V. The
* nmos gm/gds is only 27 there, so the down legs are cascoded and the diode
* holds its drain where the legs hold theirs (about 0.17 V).
XPme me VSS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPrm pm VSS me VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* The mirror's drain sits at mid-window through 41 k (158 squares of rppd at
* 4.375 uA), so its vsd matches the up legs' and the down current the up.
XPmir ms IREF pm VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xrm ms vbn VSS rppd w=0.5u l=79u b=0
XNcr vbn vcas nb VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* Shorts the diode's cascode while PRESET is high. With IREF carrying nothing, vcas falls below the
* cascode's threshold and vbn floats up, so the up clamp's tail and sink draw from the supply.
* Narrow and long, so that a running bias still flows through the cascode during preset.
XNcb vbn PRESET nb VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNdio nb vbn nr VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNrr nr VDD fe VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNre fe VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xcbn vbn VSS cap_cmim w=36.5u l=36.5u

* cascode gate, one unit into a long diode
* L=2u at vgs 0.6 V: 11 uA/um, so 0.4u; the cascode (gm/ID 14 at L=0.26u,
* 5.7 uA/um, 0.8u a unit) then leaves about 0.17 V across each down unit.
XPcg vcas IREF VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNcg vcas vcas VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xccs vcas VSS cap_cmim w=10u l=10u

* clamp levels, copies of OUT
* Each switched source node is pulled to OUT when its switch opens, so an off
* leg has no voltage across it. A clamp at the legs' gate level left the up
* legs conducting backwards once OUT rose above IREF, and the down legs
* leaking at zero vgs, up to 50 nA at 125 C. The clamp charge lands on these
* nodes, never on OUT or the mirror gates.

* up clamp level: nmos pair, which follows OUT where the up legs can conduct
* One tail unit. The pair at 0.55 uA/um sits in weak inversion, so it follows
* down to about 0.45 V at ss and 125 C. The loads are wide for weak inversion
* too: at 1.5u their diode dropped 0.68 V and left the OUT-side device in
* triode at the top of the window.
XNut ut vbn VSS VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNua ua OUT ut VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNub vcp vcp ut VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XPua ua ua VDD VDD sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XPub vcp ua VDD VDD sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Below the pair's range (cold, OUT low) the pair carries nothing. A trickle
* through the load diode and twice that out of the node keep both defined,
* and the node then sits low, where the up legs stay off.
XNuk ua vbn VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNuw vcp vbn VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xccp vcp VDD cap_cmim w=14u l=14u

* down clamp level: pmos pair, which follows OUT where the down legs can conduct
XPdt dt IREF VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPda da OUT dt VDD sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XPdb vcn vcn dt VDD sg13_lv_pmos w=6u l=1u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XNda da da VSS VSS sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNdb vcn da VSS VSS sg13_lv_nmos w=3u l=1u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* The same trickles above the pair's range, so the node then sits high
XPdk da IREF VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPdw vcn IREF VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xccn vcn VSS cap_cmim w=14u l=14u

* leg enables, static
* Each unit group has an enable in series with its switch at the rail. An
* enable on the leg gates was tried first: its pass device let the switched
* source kick the gates by 130 mV at every edge.
XPpi en0 PRESET VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNpi en0 PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPa1 en1b ICP0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPb1 en1b en0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNa1 en1b ICP0 m1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNb1 m1 en0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPi1 en1 en1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNi1 en1 en1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPa2 en2b ICP1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPb2 en2b en0 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNa2 en2b ICP1 m2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XNb2 m2 en0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPi2 en2 en2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNi2 en2 en2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* up switches and clamps, per group
* Enable, switch and clamp 1.75u to 1.8u a unit at L=0.13u. A switched
* source must rise about 0.45 V before its legs conduct, where a down source
* falls about 0.3 V, so the up switches are wider than the down ones. At this
* width the balance point at mid-window stays within 25 ps of zero over the
* corners.
XPen0 e0 PRESET VDD VDD sg13_lv_pmos w=5.25u l=0.13u ng=1 ad=1.785p as=1.785p pd=11.18u ps=11.18u
XPen1 e1 en1b VDD VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p as=0.595p pd=4.18u ps=4.18u
XPen2 e2 en2b VDD VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XPsw0 sp0 UPB e0 VDD sg13_lv_pmos w=5.25u l=0.13u ng=1 ad=1.785p as=1.785p pd=11.18u ps=11.18u
XPcl0 vcp UP sp0 VDD sg13_lv_pmos w=5.4u l=0.13u ng=1 ad=1.836p as=1.836p pd=11.48u ps=11.48u
XPsw1 sp1 UPB e1 VDD sg13_lv_pmos w=1.75u l=0.13u ng=1 ad=0.595p as=0.595p pd=4.18u ps=4.18u
XPcl1 vcp UP sp1 VDD sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XPsw2 sp2 UPB e2 VDD sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XPcl2 vcp UP sp2 VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u

* up legs: 3, 1 and 2 units, each the diode's device repeated
XPu0a OUT IREF sp0 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu0b OUT IREF sp0 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu0c OUT IREF sp0 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu1a OUT IREF sp1 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu2a OUT IREF sp2 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPu2b OUT IREF sp2 VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* down switches and clamps, per group
* Enable and switch 0.5u a unit at L=0.13u, clamp 0.6u a unit. Clamps that
* pull toward OUT need this width to cut the legs off as fast as the old
* clamps to the gate levels did.
XNen0 f0 en0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNen1 f1 en1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNen2 f2 en2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNsw0 sn0 DN f0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNcl0 vcn DNB sn0 VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XNsw1 sn1 DN f1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNcl1 vcn DNB sn1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNsw2 sn2 DN f2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNcl2 vcn DNB sn2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* down legs: 3, 1 and 2 cascoded units
XNc0a OUT vcas dc0 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNc0b OUT vcas dc0 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNc0c OUT vcas dc0 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNd0a dc0 vbn sn0 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNd0b dc0 vbn sn0 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNd0c dc0 vbn sn0 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNc1a OUT vcas dc1 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNd1a dc1 vbn sn1 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNc2a OUT vcas dc2 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNc2b OUT vcas dc2 VSS sg13_lv_nmos w=0.8u l=0.26u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XNd2a dc2 vbn sn2 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XNd2b dc2 vbn sn2 VSS sg13_lv_nmos w=0.75u l=0.5u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u


.ends cp
