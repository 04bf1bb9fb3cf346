* ----------------------------------------------------------------------------
* wtv_lshv.sp   vdda to vddh level shifter with power-up clamp
* ----------------------------------------------------------------------------

.subckt wtv_lshv in porb out vdda vddh vss

* ----------------------------------------------------------------------------
* Input gating on vdda
* ----------------------------------------------------------------------------

* inb = nand(in, porb), ing = not inb
xgp1    inb   in    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xgp2    inb   porb  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xgn1    inb   in    ngate vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xgn2    ngate porb  vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xip     ing   inb   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xin     ing   inb   vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* ----------------------------------------------------------------------------
* Cross-coupled stage on vddh
* ----------------------------------------------------------------------------

* 1.14 V gate drive must beat the full-on PMOS at 3.6 V, ss, 0 C
xn1     na    ing   vss   vss   sg13_hv_nmos w=3u   l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=2
xn2     nb    inb   vss   vss   sg13_hv_nmos w=3u   l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=2
xp1     na    nb    vddh  vddh  sg13_hv_pmos w=0.5u l=1.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xp2     nb    na    vddh  vddh  sg13_hv_pmos w=0.5u l=1.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* output buffer from nb, which the input NMOS holds low while vddh ramps;
* na is held only by the weak PMOS there, so it must not drive the output
xbp1    nbb   nb    vddh  vddh  sg13_hv_pmos w=0.6u l=0.45u ng=1 ad=0.2p  as=0.2p  pd=1.88u ps=1.88u m=1
xbn1    nbb   nb    vss   vss   sg13_hv_nmos w=0.3u l=0.45u ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1
xop     out   nbb   vddh  vddh  sg13_hv_pmos w=1.2u l=0.45u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u m=1
xon     out   nbb   vss   vss   sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.2p  as=0.2p  pd=1.88u ps=1.88u m=1

* ----------------------------------------------------------------------------
* Power-up clamp on vddh
* ----------------------------------------------------------------------------

* clamp is on unless porb is high, so it also holds with vdda absent
xcl     clamp vss   vddh  vddh  sg13_hv_pmos w=0.3u l=20u   ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1
xcr     clamp porb  vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xcb     nb    clamp vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xco     out   clamp vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

.ends wtv_lshv
