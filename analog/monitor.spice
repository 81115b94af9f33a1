* duty-cycle monitor
*
* Wire loads: the comparators sit beside the filter's outputs, about 30 um
* away (3 fF, in monfilt). REF_CLK runs about 40 um to both comparators (4 fF).

.subckt monitor VDD VSS EN CLK_OUT REF_CLK MON_LO MON_HI

* averages and taps
Xfilt VDD VSS EN CLK_OUT avg_lo ref_lo avg_hi ref_hi monfilt

* MON_LO high while the average is above the 45 % tap
Xlo VDD VSS EN REF_CLK avg_lo ref_lo MON_LO strongarm

* MON_HI high while the average is above the 55 % tap
Xhi VDD VSS EN REF_CLK avg_hi ref_hi MON_HI strongarm

* wire loads
Cw_ref_clk REF_CLK VSS 4f

.ends monitor
