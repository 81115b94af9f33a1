* clock output buffer
*
* Drawn in layout/outbuf.py. Every run simulates its extraction, so this
* schematic carries no wire loads. The CLK_OUT wire belongs to the load.
*
* Junction areas of the multi-finger devices follow the kit's own layout
* (shared inner diffusions, 0.34 um outer and 0.38 um inner).

.subckt outbuf VDD VSS IN OUT

* first stage
* 0.9 um of gate, so the ring's output node sees about 1.5 fF
XP1 n1 IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XN1 n1 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* taper of 3 to 4 a stage
* Wp = 2 Wn balances rise and fall (FO4 at L=0.13u: 63 ps fall, 64 ps rise)
XP2 n2 n1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XN2 n2 n1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XP3 n3 n2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=3 ad=1.92p as=1.92p pd=12.11u ps=12.11u
XN3 n3 n2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* output stage
* 36 um of gate, fanout about 4 into 200 fF plus the monitor's input.
* Fingers stay at 3 um or less: a single 24 um PMOS finger models about 50 %
* slower on the rising edge and pulls the duty cycle 1.3 points low.
XP4 OUT n3 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XN4 OUT n3 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u

.ends outbuf
