* Programmable feedback divider
*
* Drawn in layout/div.py. Every run simulates its extraction, so this
* schematic carries no wire loads.
* Delays quoted below are the fanout-of-four inverter (Wn 1u, Wp 2u, L 0.13u)
* from the delay table: 63 ps at tt, 90 ps at ss, 47 ps at ff.

.subckt div VDD VSS IN NSEL0 NSEL1 FB FB_CLK CNT_CLK EN

* input gate
* A NAND with EN, so the clock stops low while EN is low. IN drives the device
* next to the output, and the nmos pair is twice the unit inverter's, so the
* edge keeps the unit inverter's drive.
XPin inb IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPie inb EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XNin inb IN ie VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XNie ie EN VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
Xck inb ck VDD VSS div_inv_x2

* off state
* With EN low the clock stops low, and every dynamic node that the stopped
* clocks leave floating is pulled low: qb, then qqb, and x and y in each
* counter flop, whose clock then stops high. The counter holds zero and FB,
* FB_CLK and CNT_CLK stay low, so no gate behind a dynamic node conducts.
* The pulls are 0.3u, far above leakage, and add about 0.3 fF to each node.
Xenb EN enb VDD VSS div_inv_x1

* TSPC prescaler, stage 3 output fed back as data
* Stacks at 0.84u and the lone nmos of the first stage at 0.42u. The loop
* closes in three stages, about 3 FO4 (190 ps at tt, 270 ps at ss), inside
* the half period at the top input (357 ps at 1.4 GHz ff, 556 ps at 0.9 GHz
* ss).
XP1 pa qb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP2 px ck pa VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN1 px qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP3 py ck VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN2 py px pb VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN3 pb ck VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP4 qb py VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN4 qb py pc VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN5 pc ck VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XNoff qb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* prescaler output
* qb is dynamic while ck is low, so it sees one small gate only. It falls one
* stage after the input edge, so its inverse times the counter.
Xhalf qb half VDD VSS div_inv_x1
Xcntb half cntb VDD VSS div_inv_x1
Xclkb half clkb VDD VSS div_inv_x2
Xclk clkb clk VDD VSS div_inv_x4

* counter clock, VCO/4
* A second TSPC toggle with the prescaler's sizes, clocked at VCO/2 from cntb,
* so it has twice the prescaler's time to close its loop. It loads neither
* the counter clock nor FB, so the detector edge keeps its timing.
XQP1 qa qqb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQP2 qx cntb qa VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQN1 qx qqb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XQP3 qy cntb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQN2 qy qx qp VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQN3 qp cntb VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQP4 qqb qy VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQN4 qqb qy qq VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XQN5 qq cntb VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
Xquart qqb quart VDD VSS div_inv_x1
Xcnt quart CNT_CLK VDD VSS div_inv_x2
XQNoff qqb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ratio decode, 11 runs as 10
Xnor NSEL0 NSEL1 long_n VDD VSS div_nor2
Xlong long_n long VDD VSS div_inv_x1

* next state of the first counter bit
* q1 q2 shift q0, so q0 gets NOT(q1 (NOT q0 OR NOT NSEL1) OR q2 long):
* /4 gives NOT q1, /5 gives NOT(q1 OR q2), /6 NOT(q1 NOT q0 OR q2).
* Every unused state returns to the count within two cycles.
Xhold q0 NSEL1 hold VDD VSS div_nand2
Xnext q1 hold q2 long d0 VDD VSS div_aoi22

* counter flops
Xq0 d0 clk q0 VDD VSS enb div_flop
Xq1 q0 clk q1 VDD VSS enb div_flop
Xq2 q1 clk q2 VDD VSS enb div_flop

* output flop
* A copy of q0 that drives only the two output buffers, so the detector edge
* is one counter clock-to-output after the prescaler edge whatever the ratio.
Xfb d0 clk fbq VDD VSS enb div_flop

* output buffers, separate so the logic load leaves FB alone
Xfbb fbq fbb VDD VSS div_inv_x1
Xfbo fbb FB VDD VSS div_inv_x2
Xfcb fbq fcb VDD VSS div_inv_x1
Xfco fcb FB_CLK VDD VSS div_inv_x2
.ends div

* unit inverter
* 0.42u/0.84u for the 2:1 pmos/nmos current ratio at L=0.13u (0.17 against
* 0.35 mA/um at vgs 1.2 V, tt); about 2 fF of input
.subckt div_inv_x1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends div_inv_x1

* double inverter
* 0.84u/1.68u, fanout about 3 from the unit inverter
.subckt div_inv_x2 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP Y A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
.ends div_inv_x2

* counter clock driver
* 1.68u/3.36u for about 25 fF on the counter clock, fanout 4 from the x2
* stage, so the falling clock edge stays near one FO4 (see div_flop)
.subckt div_inv_x4 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u
XP Y A VDD VDD sg13_lv_pmos w=3.36u l=0.13u ng=1 ad=1.1424p as=1.1424p pd=7.4u ps=7.4u
.ends div_inv_x4

* static nor and nand
* minimum 0.42u devices, timing slack is over 1 ns at every corner
.subckt div_nor2 A B Y VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNB Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPA m A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPB Y B m VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends div_nor2

.subckt div_nand2 A B Y VDD VSS
XNA m A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNB Y B m VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPB Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
.ends div_nand2

* and-or-invert, Y = NOT(A1 A2 OR B1 B2)
* 0.42u stacks, 0.84u pmos stacks: settles in about 2 FO4, with the whole
* counter period (1.67 ns at ff) to do it
.subckt div_aoi22 A1 A2 B1 B2 Y VDD VSS
XNA1 Y A1 na VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNA2 na A2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNB1 Y B1 nb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XNB2 nb B2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XPA1 p A1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPA2 p A2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPB1 Y B1 p VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XPB2 Y B2 p VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends div_aoi22

* TSPC flip-flop, rising edge, no precharge
* A p latch (two stages) then an n latch (two stages). No stage is
* precharged, so Q never glitches while it holds, which the detector needs.
* The second stage pulls up weakly on purpose: when CK falls, y must not rise
* before the n latch closes, so its 0.42u stack is twice as slow as the
* 0.84u stacks of the n latch. The clocked device of every stack sits at the
* output, so a stage that is off shares no charge with its dynamic output.
.subckt div_flop D CK Q VDD VSS OFF

* p latch, open while CK is low
XP1 a1 D VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP2 x CK a1 VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN1 x D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP3 a2 x VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XP4 y CK a2 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XN2 y x VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* n latch, open while CK is high
XP5 z y VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN3 z CK b3 VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN4 b3 y VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XP6 Q z VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN5 Q CK b4 VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
XN6 b4 z VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u

* off state, with CK stopped high: x and y low, so Q is low
XNox x OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNoy y OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends div_flop
