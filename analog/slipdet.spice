* late-edge slip detector
*
* Wire loads: 0.1 fF/um over a block about 20 um across, so 1 to 2 fF on
* each internal net. The routes from the detector to the taps belong to the
* level above.

.subckt slipdet VDD VSS REF FB UPB DNB SLIP_UP SLIP_DN

* The taps sit on UPB and DNB, which strong inverters drive. On UP and DN, which
* reach the pump's switches through the detector's transmission gates, the
* same load moved the static phase error by 1.6 to 4.4 ps at the slow corner.

* reference delay
Xrefdly VDD VSS REF ref_clk ref_clkb slipdet_delay

* feedback delay
Xfbdly VDD VSS FB fb_clk fb_clkb slipdet_delay

* up sample, taken at the delayed reference edge
Xupflop VDD VSS UPB ref_clk ref_clkb SLIP_UP slipdet_flop

* down sample, taken at the delayed feedback edge
Xdnflop VDD VSS DNB fb_clk fb_clkb SLIP_DN slipdet_flop

* wire loads
Cw_ref_clk ref_clk VSS 2f
Cw_ref_clkb ref_clkb VSS 2f
Cw_fb_clk fb_clk VSS 2f
Cw_fb_clkb fb_clkb VSS 2f

.ends slipdet

* RC delay of about 1 ns, with both clock phases
.subckt slipdet_delay VDD VSS IN CLK CLKB

* tap
XPtap inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNtap inb IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* resistor driver
* About 2.5 k, a twentieth of the resistor, so the delay follows the RC and
* not the corner's transistors. The tap alone is 10 k or more.
XPdrv drv inb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNdrv drv inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* RC, 42 k into about 25 fF
* rppd 0.5 um wide in four 20 um legs, folded to fit the block
Xr1 drv r1 VSS rppd w=0.5u l=20u b=0
Xr2 r1 r2 VSS rppd w=0.5u l=20u b=0
Xr3 r2 r3 VSS rppd w=0.5u l=20u b=0
Xr4 r3 slow VSS rppd w=0.5u l=20u b=0

* The capacitor is a pmos gate in inversion, not MIM. MIM runs 10 % high
* at the slow corner with the resistor, and that spread with the detector's
* own left no delay inside both the delay and threshold windows. The gate
* oxide runs thick at the slow corner, against the resistor.
XPcap VDD slow VDD VDD sg13_lv_pmos w=2.8u l=0.8u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u

* squaring inverter
* A strong nmos against a minimum pmos trips near the nmos threshold, which
* sits lowest at the slow hot corner, so the trip partly cancels the RC
* spread. The minimum pmos also caps the crossover current of the ramp.
XPsq sharp slow VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNsq sharp slow VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* clock phases
* Each phase drives four transmission-gate devices and 2 fF of wire.
XPck CLK sharp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNck CLK sharp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPckb CLKB CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XNckb CLKB CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* wire loads
Cw_inb inb VSS 1f
Cw_drv drv VSS 1f
Cw_r1 r1 VSS 0.5f
Cw_r2 r2 VSS 0.5f
Cw_r3 r3 VSS 0.5f
Cw_slow slow VSS 1f
Cw_sharp sharp VSS 1f

.ends slipdet_delay

* static master-slave flop, rising edge, data through a tap inverter, Q the inverse of D
* Both latches hold through a transmission gate and an inverter, so every
* node is driven whichever phase the clock stops in.
.subckt slipdet_flop VDD VSS D CLK CLKB Q

* tap
* The pmos is 0.45u, so the tap trips high and early on the falling edge
* that decides a late sample.
XPtap db D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNtap db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* master, open while CLK is low
XNmi db CLKB ma VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPmi db CLK ma VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPm mb ma VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNm mb ma VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPmf mf mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNmf mf mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNmh mf CLK ma VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPmh mf CLKB ma VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, open while CLK is high
XNsi mb CLK sa VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPsi mb CLKB sa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPs sb sa VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNs sb sa VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPsf sf sb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNsf sf sb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNsh sf CLKB sa VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPsh sf CLK sa VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output, from the slave's feedback inverter
* 0.6u/1.2u into 10 fF, about 60 ps
XPo Q sf VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNo Q sf VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* wire loads
Cw_db db VSS 1f
Cw_ma ma VSS 1f
Cw_mb mb VSS 1.5f
Cw_mf mf VSS 1f
Cw_sa sa VSS 1f
Cw_sb sb VSS 1f
Cw_sf sf VSS 1f

.ends slipdet_flop
