* ----------------------------------------------------------------------------
* wtv_driver.sp   tapered HV push-pull driver into 2.5 pF
* ----------------------------------------------------------------------------

.subckt wtv_driver in out vddh vss

* Taper about 3.5 a stage from the level shifter's small output buffer.
* PMOS twice the NMOS width for equal edges with the weaker HV hole mobility.

* stage 1, 0.4 / 0.8 um
xp1     n1    in    vddh  vddh  sg13_hv_pmos w=0.8u  l=0.45u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u m=1
xn1     n1    in    vss   vss   sg13_hv_nmos w=0.4u  l=0.45u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u m=1

* stage 2, 1.4 / 2.9 um
xp2     n2    n1    vddh  vddh  sg13_hv_pmos w=2.9u  l=0.45u ng=1 ad=0.99p as=0.99p pd=6.48u ps=6.48u m=1
xn2     n2    n1    vss   vss   sg13_hv_nmos w=1.4u  l=0.45u ng=1 ad=0.48p as=0.48p pd=3.48u ps=3.48u m=1

* stage 3, 4.9 / 10 um
xp3     n3    n2    vddh  vddh  sg13_hv_pmos w=5u    l=0.45u ng=1 ad=1.7p  as=1.7p  pd=10.68u ps=10.68u m=2
xn3     n3    n2    vss   vss   sg13_hv_nmos w=4.9u  l=0.45u ng=1 ad=1.67p as=1.67p pd=10.48u ps=10.48u m=1

* stage 4, 17 / 40 um into the pulser gate
* 2.5 pF at 3.0 V and ss, 85 C needs about 3 mA through each device for a
* 2 ns edge. The PMOS is 40 um rather than 35 for margin on the rise (1.67 ns
* at slow against 1.19 ns fall).
xp4     out   n3    vddh  vddh  sg13_hv_pmos w=5u    l=0.45u ng=1 ad=1.7p  as=1.7p  pd=10.68u ps=10.68u m=8
xn4     out   n3    vss   vss   sg13_hv_nmos w=4.25u l=0.45u ng=1 ad=1.45p as=1.45p pd=9.18u ps=9.18u m=4

.ends wtv_driver
