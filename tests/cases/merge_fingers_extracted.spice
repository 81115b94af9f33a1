* inv2, extracted by Magic
.subckt inv2 VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=2.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0p pd=0u as=0.19p ps=2.38u w=1u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=4.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0p pd=0u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X4 n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1.5u as=0.1p ps=1.5u w=0.5u l=0.26u pre_layout=0
X5 Y VSS cap_cmim l=2u w=2u
Cw0 A Y 1.5e-16
Cw1 Y VSS 2.25e-15
Rfloat0 net_n0 0 1e15
.ends inv2
