* unit_core, extracted by Magic
.subckt unit_core out in vss
X0 out in vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0
X1 vss in out vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos w=0.5u l=6u ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0
X3 out in vss vss sg13_lv_nmos w=0.6u l=6u ad=0.204p as=0.204p pd=1.88u ps=1.88u pre_layout=0
X4 vss plate0 cap_cmim w=2.06u l=2.06u
X5 vss plate1 cap_cmim w=2.06u l=2.06u
X6 vss vss cap_cmim w=2.06u l=2.06u
Cw0 out vss 1.25e-15
Cw1 in out 2e-16
Rfloat0 plate0 0 1e15
.ends unit_core
