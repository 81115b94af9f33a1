* Divider output stage stand-in
*
* A copy of the divider's FB output stage in analog/div.spice (Xfbb, then
* Xfbo, with 1 fF of wire between them), for decks that drive the
* detector's FB from an ideal source and need the divider's own edge. The
* drawn divider is simulated from its flat extraction, which keeps none of
* the divider's inner subcircuits, so such decks place this copy instead.
* Keep its devices equal to the divider's.

.subckt fb_stage A Y VDD VSS

* unit inverter, as div_inv_x1
XN1 fbb A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP1 fbb A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* double inverter, as div_inv_x2
XN2 Y fbb VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP2 Y fbb VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u

* wire between the stages
Cw_fbb fbb VSS 1f
.ends fb_stage
