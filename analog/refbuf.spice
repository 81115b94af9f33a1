* reference input buffer
*
* Wire loads: 0.1 fF/um over a block about 10 um across, so 2 fF on each
* internal net. The output wires belong to the loads.

.subckt refbuf VDD VSS IN REF REF_CLK EN

* Give each output its own input inverter as well as its own driver. A shared
* first stage lets the logic's load reach the detector's edge through the
* driver's gate-drain charge (about 1 ps at ss when the logic load doubles).

* detector path
* Wp = 2 Wn balances the edges (FO4 at L=0.13u: 63 ps fall, 64 ps rise); fanout about 2 into 5 to 10 fF
* The first stage is a NAND with EN, so REF stays low while EN is low whatever
* REF_IN does, and no detector flop waits with its clock stopped high. The
* nmos pair is twice the inverter's 1u, the same pull-down, and EN's pmos is
* small, since it only holds mid1 while the IP is off.
XPin1 mid1 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPen1 mid1 EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNin1 mid1 IN en1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNen1 en1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPref REF mid1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNref REF mid1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* logic clock path
* fanout about 2 into 20 fF
XPin2 mid2 IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNin2 mid2 IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPclk REF_CLK mid2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNclk REF_CLK mid2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
Cw_mid1 mid1 VSS 2f
Cw_en1 en1 VSS 0.5f
Cw_mid2 mid2 VSS 2f

.ends refbuf
