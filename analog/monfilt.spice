* duty-cycle monitor filter and ladder
*
* Wire loads: 0.1 fF/um over a block about 100 um x 120 um, set by the four
* 2 pF capacitors. CLK_OUT runs about 20 um to the two clock chains (2 fF),
* each tap about 20 um to its copy (2 fF), each output about 30 um to the
* comparators (3 fF). The rppd chains carry their own parasitics.
*
* Every filter path has the same shape: about 101 k of rppd, 0.2 pF, one
* 14.5 k unit and 2 pF. A comparator's kick then lands on two matched nodes
* and stays common mode, and the 2 pF keep it near 20 mV. The paths settle with
* about 250 ns, and the 500 MHz ripple at the outputs stays near 0.2 mV.

.subckt monfilt VDD VSS EN CLK_OUT AVG_LO REF_LO AVG_HI REF_HI

* enable inverter
* minimum devices: it only drives the top switch's gate, which may take nanoseconds
XPe enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNe enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ladder switches
* about 100 ohm each against 289 k, so the taps stay within 0.2 mV of their
* ratio; the pmos is twice as wide so that both ends drop alike
XPl top enb VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
XNl bot EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* ladder of 20 equal units, 14.45 k each (1 um x 56 um)
* 9 units above the 55 % tap, 2 between the taps and 9 below the 45 % tap. The
* kit gives rppd 1.5 % um of local spread, so the 1120 um2 put about 0.4 mV (1
* sigma) on each tap. 289 k draws 5 uW at 1.2 V.
Xl01 top l01 VSS rppd w=1u l=56u b=0
Xl02 l01 l02 VSS rppd w=1u l=56u b=0
Xl03 l02 l03 VSS rppd w=1u l=56u b=0
Xl04 l03 l04 VSS rppd w=1u l=56u b=0
Xl05 l04 l05 VSS rppd w=1u l=56u b=0
Xl06 l05 l06 VSS rppd w=1u l=56u b=0
Xl07 l06 l07 VSS rppd w=1u l=56u b=0
Xl08 l07 l08 VSS rppd w=1u l=56u b=0
Xl09 l08 tap_hi VSS rppd w=1u l=56u b=0
Xl10 tap_hi l10 VSS rppd w=1u l=56u b=0
Xl11 l10 tap_lo VSS rppd w=1u l=56u b=0
Xl12 tap_lo l12 VSS rppd w=1u l=56u b=0
Xl13 l12 l13 VSS rppd w=1u l=56u b=0
Xl14 l13 l14 VSS rppd w=1u l=56u b=0
Xl15 l14 l15 VSS rppd w=1u l=56u b=0
Xl16 l15 l16 VSS rppd w=1u l=56u b=0
Xl17 l16 l17 VSS rppd w=1u l=56u b=0
Xl18 l17 l18 VSS rppd w=1u l=56u b=0
Xl19 l18 l19 VSS rppd w=1u l=56u b=0
Xl20 l19 bot VSS rppd w=1u l=56u b=0

* clock path of the low comparator
* seven narrow units (0.5 um x 28 um, 14.5 k): 101.7 k, so each clock path
* takes about 3.5 uW from CLK_OUT at 50 % duty, and the chain's parasitics
* load CLK_OUT with about 5.5 fF at 500 MHz
Xcl1 CLK_OUT cl1 VSS rppd w=0.5u l=28u b=0
Xcl2 cl1 cl2 VSS rppd w=0.5u l=28u b=0
Xcl3 cl2 cl3 VSS rppd w=0.5u l=28u b=0
Xcl4 cl3 cl4 VSS rppd w=0.5u l=28u b=0
Xcl5 cl4 cl5 VSS rppd w=0.5u l=28u b=0
Xcl6 cl5 cl6 VSS rppd w=0.5u l=28u b=0
Xcl7 cl6 cln VSS rppd w=0.5u l=28u b=0
* 0.2 pF: about 10 mV of triangle at 500 MHz, 0.2 mV after the second pole
Xclc1 cln VSS cap_cmim w=11.5u l=11.5u
* one ladder unit: with 2 pF it forms the second pole, near 30 ns
Xcl8 cln AVG_LO VSS rppd w=1u l=56u b=0
* 2 pF on the comparator's input: a 40 fC kick moves it by 20 mV, common mode
Xclc2 AVG_LO VSS cap_cmim w=36u l=36u

* clock path of the high comparator
Xch1 CLK_OUT ch1 VSS rppd w=0.5u l=28u b=0
Xch2 ch1 ch2 VSS rppd w=0.5u l=28u b=0
Xch3 ch2 ch3 VSS rppd w=0.5u l=28u b=0
Xch4 ch3 ch4 VSS rppd w=0.5u l=28u b=0
Xch5 ch4 ch5 VSS rppd w=0.5u l=28u b=0
Xch6 ch5 ch6 VSS rppd w=0.5u l=28u b=0
Xch7 ch6 chn VSS rppd w=0.5u l=28u b=0
Xchc1 chn VSS cap_cmim w=11.5u l=11.5u
Xch8 chn AVG_HI VSS rppd w=1u l=56u b=0
Xchc2 AVG_HI VSS cap_cmim w=36u l=36u

* 45 % tap path
* The ladder seen from a tap is 0.45 x 0.55 x 289 k = 71.5 k, so two units
* make up the clock path's 101.7 k within 1.3 %.
Xrl1 tap_lo rl1 VSS rppd w=1u l=56u b=0
Xrl2 rl1 rln VSS rppd w=1u l=56u b=0
Xrlc1 rln VSS cap_cmim w=11.5u l=11.5u
Xrl3 rln REF_LO VSS rppd w=1u l=56u b=0
Xrlc2 REF_LO VSS cap_cmim w=36u l=36u

* 55 % tap path
Xrh1 tap_hi rh1 VSS rppd w=1u l=56u b=0
Xrh2 rh1 rhn VSS rppd w=1u l=56u b=0
Xrhc1 rhn VSS cap_cmim w=11.5u l=11.5u
Xrh3 rhn REF_HI VSS rppd w=1u l=56u b=0
Xrhc2 REF_HI VSS cap_cmim w=36u l=36u

* wire loads
Cw_in CLK_OUT VSS 2f
Cw_enb enb VSS 2f
Cw_tap_lo tap_lo VSS 2f
Cw_tap_hi tap_hi VSS 2f
Cw_avg_lo AVG_LO VSS 3f
Cw_avg_hi AVG_HI VSS 3f
Cw_ref_lo REF_LO VSS 3f
Cw_ref_hi REF_HI VSS 3f

.ends monfilt
