* ----------------------------------------------------------------------------
* matching_block.sp   block with every kind of element the switch meets
* ----------------------------------------------------------------------------

.subckt matching_block a b vdda vss
xm1   a  b  vss  vss  sg13_lv_nmos w=1u l=1u m=2
xm2   b  b  vdda vdda sg13_hv_pmos w=1u
+ l=0.5u mm_ok=1
xc1   a  vss cap_cmim w=2u l=2u
xr1   a  b  vss  rppd w=0.5u l=10u b=0 m=1
xr2   a  b  vss  rhigh w=0.5u l=10u
xi1   a  b  matching_inner
cw1   a  vss 1f
Rfloat0 a 0 1e15
.ends matching_block

.subckt matching_inner p q
xm3   p  q  0  0  sg13_lv_pmos w=1u l=1u
.ends matching_inner
