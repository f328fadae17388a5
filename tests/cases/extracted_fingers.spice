* three fingers of one switch, one of them turned, and an inverter
.subckt cell a y lo out vdd vss
X0 a lo y vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X1 y lo a vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X2 a lo y vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X3 out a vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X4 out a vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
C0 y vss 1.5f
.ends cell
