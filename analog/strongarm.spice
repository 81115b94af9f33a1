* StrongARM comparator with SR latch
*
* Wire loads: 0.1 fF/um over a cell about 30 um x 15 um. The input pair's
* fingers span about 10 um, so 1 fF on the tail and each drain node, 2 fF on
* the clock net that reaches the tail and the four reset gates, and 1 fF on
* the latch nodes.

.subckt strongarm VDD VSS EN CLK INP INN OUT

* clock gate, evaluation while CLK and EN are high
* 1 um devices drive the tail and the four resets (about 5 fF with the wire) in under 50 ps
XPg1 clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPg2 clkb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNg1 clkb CLK ng VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNg2 ng EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail
* weak (1 um at L=0.5u), so the tail node settles low and the pair runs at a
* higher gm/ID during integration. The reset devices then lose their weight in
* the offset (0.01 against 0.07 with a 2 um, L=0.26u tail). Decisions of 100 uV
* take 4.7 ns at typical and, at the 55 % tap, 8.3 ns at the slow corner,
* inside the 10 ns high phase of REF_CLK.
XPt tail clkb VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input pair, pmos
* The inputs sit at 0.51 to 0.69 V, where the pmos runs at gm/ID 9 to 12 (L=1.5u).
* The kit's pmos mismatch (2.2 mV um against 3.9 mV um for the nmos) gives
* 0.73 mV of pair offset (1 sigma) from 18 um2. With the latches the weights
* give about 1.0 mV (1 sigma); 20 samples read 1.2 mV and 3.0 mV at worst.
XP1 x1 INP tail VDD sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XP2 x2 INN tail VDD sg13_lv_pmos w=12u l=1.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u

* cross-coupled pmos
* input-referred weight 0.09, so 0.28 mV of offset from 1 um2 each
XP3 o1 o2 x1 VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XP4 o2 o1 x2 VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* cross-coupled nmos
* weight 0.08, so 0.62 mV of offset. Longer devices load o1 and o2 and slow
* the decision: at W/L = 0.5 a 100 uV decision took 7 ns at typical.
XN5 o1 o2 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XN6 o2 o1 VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* resets to VSS while clkb is high
* minimum size, since the weak tail leaves them a weight of 0.01
XNr1 x1 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNr2 x2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNr3 o1 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNr4 o2 clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR latch of two NOR gates
* o2 rises when INP is above INN and sets q. Both o nodes see the same load,
* minimum nmos and 1 um series pmos, about 2 fF.
XPs1 sa o2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs2 qb q sa VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNs1 qb o2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNs2 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPs3 ra o1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPs4 q qb ra VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNs3 q o1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNs4 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* With EN low both o nodes sit in reset, so the latch holds whatever state it
* had. Pulling qb high flips a latch that holds q high, so q and OUT go low and
* the NOR's own pull-up agrees. The pull must beat the NOR's 0.5u nmos on qb:
* at 0.3u it lost, and a latch left with q high drew about 100 uA at ff, -40 C.
XPoff qb EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output driver
* into the logic's synchronizer and its wire, about 10 fF
XPo OUT qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNo OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire loads
Cw_clkb clkb VSS 2f
Cw_tail tail VSS 1f
Cw_x1 x1 VSS 1f
Cw_x2 x2 VSS 1f
Cw_o1 o1 VSS 1f
Cw_o2 o2 VSS 1f

.ends strongarm
