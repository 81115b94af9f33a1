* phase-frequency detector, cross-reset TSPC pair
*
* Drawn in layout/pfdcp.py. The benches simulate the extraction, which carries
* the wiring; the output wires to the pump belong to the level above.

.subckt pfd VDD VSS REF FB UP UPB DN DNB

* reference flop
Xref VDD VSS REF qu qd yu pfd_flop

* feedback flop
Xfb VDD VSS FB qd qu yd pfd_flop

* up outputs
* UPB takes two inverters from y, UP one inverter and an always-on
* transmission gate, so both pump switches see the edges together. The UPB
* pair is 1.75 times the DNB pair, because UPB drives the up switches
* (10.5 um of gate) and DNB only the down clamps.
XPua1 ua yu VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
XNua1 ua yu VSS VSS sg13_lv_nmos w=1.05u l=0.13u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u
XPub UPB ua VDD VDD sg13_lv_pmos w=5.25u l=0.13u ng=1 ad=1.785p as=1.785p pd=11.18u ps=11.18u
XNub UPB ua VSS VSS sg13_lv_nmos w=2.625u l=0.13u ng=1 ad=0.8925p as=0.8925p pd=5.93u ps=5.93u
XPtu UP VSS qu VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XNtu UP VDD qu VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* down outputs
XPda1 da yd VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNda1 da yd VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPdb DNB da VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNdb DNB da VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPtd DN VSS qd VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XNtd DN VDD qd VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u


.ends pfd

* TSPC flop with data high, reset while both outputs are high
* Each reset stack is gated by the flop's own output on top and the other
* output below. A stack gated by the other output alone latches: the first
* output to rise would hold the other flop in reset and its edge is lost.
.subckt pfd_flop VDD VSS CK Q QO Y

* precharge, off only while both outputs are high
XPp1a pa Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPp1b pa QO VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPp2 x CK pa VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* reset stack
* 3u each, and 3u on the evaluate pull-up: the drawn wiring puts about 8 fF
* on x and 11 fF on y, which at 1.5u stretched the overlap to 300 ps at ss.
XNr1 x Q rs VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNr2 rs QO VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* evaluate stage
XPe y x VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNe1 y CK ev VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XNe2 ev x VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* output inverter
XPo Q y VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XNo Q y VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* y keeper
* With the clock stopped low nothing else holds y, in either state. Each half is cut while the
* other side drives y, so neither half fights an edge and minimum devices do.
* pull-up, cut by the clock before the evaluate stage pulls y down
XPkc kc CK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-up, on while Q is low (reset)
XPky y Q kc VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-down into XNe2, on while Q is high (fired); x cuts it at reset before XPe pulls y up
XNky y Q ev VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

.ends pfd_flop
