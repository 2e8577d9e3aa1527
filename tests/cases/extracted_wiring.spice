* cell, extracted by Magic (a made-up case for tests/test_meas_wiring.py): O1 6.5 fF, O2 6.52 fF,
* CLK to O1 0.2 fF, to O2 0.23 fF; X1 5.0, X2 5.1; S1 16.0, S2 15.9; O1B 1.6, O2B 1.6
.subckt cell INP INN CLK DP DN VDD VSS
X0 x1 INP s1 VSS sg13_lv_nmos ad=0.2p pd=1.5u as=0.1p ps=0.9u w=1u l=0.45u pre_layout=0
Cw0 CLK o1 2e-16
Cw1 CLK o2 1.5e-16
Cw2 CLK o2 8e-17
Cw3 o1 o2 1.0e-15
Cw4 o1 VSS 5.3e-15
Cw5 o2 VDD 5.29e-15
Cw6 x1 VSS 5e-15
Cw7 x2 VSS 5.1e-15
Cw8 s1 VSS 1.6e-14
Cw9 VSS s2 1.59e-14
Cw10 o1b VSS 1.6e-15
Cw11 o2b VDD 1.6e-15
Cw12 o1 o1 3e-15
.ends cell
