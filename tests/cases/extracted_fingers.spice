* cell, extracted by Magic (a made-up case for tests/test_merge_fingers.py)
.subckt cell A B G VDD VSS
X0 a G b VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=0.9u w=1u l=0.45u pre_layout=0
X1 b G a VSS sg13_lv_nmos ad=0.3p pd=1.7u as=0.4p ps=2.1u w=1u l=0.45u pre_layout=0
X2 a G b VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=0.9u w=0.5u l=0.45u pre_layout=0
X3 a G VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X4 a b VSS rppd l=2.84u w=0.5u b=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=0.3p pd=1.7u as=30.2p ps=202u w=0.88u l=0.45u pre_layout=0
Cw0 a b 1.5e-16
Cw1 a VSS 2.25e-15
.ends cell
