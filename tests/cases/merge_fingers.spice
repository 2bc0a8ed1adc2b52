* two opamp rows, extracted by Magic
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=5u w=2.4u l=4u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.4u l=4u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2.4u l=2u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=0.8u pre_layout=0
X4 a g vdd vdd sg13_lv_pmos ad=2p pd=10u as=2p ps=10u w=10u l=0.8u pre_layout=0 m=2
C0 a vss 1.5f
C1 a b 0.2f
.ends cell
