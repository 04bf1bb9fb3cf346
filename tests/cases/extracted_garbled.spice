* unit_core, extracted by Magic
.subckt unit_core out in vss
X0 out in vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u
X1 vss in out vss sg13_lv_nmos w=0.5u l 6u
Cw0 out vss 1.25e-15
.ends unit_core
