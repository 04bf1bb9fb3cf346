* ----------------------------------------------------------------------------
* matching_draws.sp   block with merged groups, units and a nested cell
* ----------------------------------------------------------------------------

.subckt matching_draws a b vdda vss
xm1   a  b  vss  vss  sg13_lv_nmos w=1u l=1u
xm2   a  b  vss  vss  sg13_lv_nmos w=1u l=1u m=1
xm3   b  b  vdda vdda sg13_lv_pmos w=1u l=0.5u m=2
xm4   b  a  vdda vdda sg13_hv_pmos w=1u
+ l=0.5u m=16
xc1   a  vss cap_cmim w=2u l=2u
xc2   b  vss cap_cmim w=2u l=2u
xc3   vss vss cap_cmim w=2u l=2u
xr1   a  b  vss  rppd w=0.5u l=10u b=0
xp1   a  b  matching_pair
xp2   b  a  matching_pair m=2
cw1   a  vss 1f
.ends matching_draws

.subckt matching_pair p q
xm5   p  q  0  0  sg13_lv_nmos w=1u l=1u m=4
xc4   p  0  cap_cmim w=2u l=2u
.ends matching_pair
