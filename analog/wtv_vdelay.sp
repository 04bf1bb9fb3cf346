* ----------------------------------------------------------------------------
* wtv_vdelay.sp   steered current-starved vernier delay element
* ----------------------------------------------------------------------------

* switched unit: plate switch, keeper and MIM under one island
* x trips below mid-rail, where the NMOS carries the switch, so the gate is
* NMOS-heavy. A plate lags x by Ron Cu, 76 ps at slow at the 0.49 V trip
* on the drawn core. The 0.3 um PMOS only has to pass the precharge near
* vdda. A disengaged plate is held at vdda by the keeper instead of
* floating, so it joins x with no charge step when its bit is set, and the
* operating point has no floating node (it failed at ss and 0 C without).
* The MIM is 2.19 um square (7.5 fF), which with the unit's 2.1 fF of
* static wire and its junctions puts the span at trim 16 at 9.69 ns at tt
* on the drawn core, so the trim sits mid-range. Its switched plate is the
* Metal5 bottom plate, and the top plate (first pin) sits on vss TopMetal1.
.subckt wtv_vunit x c cb vdda vss
xmn       x       c       plate vss  sg13_lv_nmos w=1.3e-6 l=0.13e-6 ng=1 ad=0.442e-12 as=0.442e-12 pd=3.28e-6 ps=3.28e-6 m=1
xmp       x       cb      plate vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmk       plate   c       vdda  vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xcu       vss     plate   cap_cmim w=2.19e-6 l=2.19e-6 m=1
.ends wtv_vunit

.subckt wtv_vdelay launch istv c0 c1 c2 c3 c4 c5 dout vdda vss

* dummy gate, nand of launch and y2
* The current goes back to the dummy branch once y2 has switched, while
* launch is still high, and xmstop lets go of the steering branch only at
* y4, so the hand-back makes before it breaks. The 1.2 um PMOS on y2 gives
* gdummy its lead: it passes 0.9 V 0 to 20 ps before y4 does at code 31
* (tt, slow at trim 0, fast, single firing on the extracted core, 20 ps
* step), and istv holds within 1 mV over the hand-back. With 0.6 um, y4
* led by 15 to 40 ps and istv dipped 9 mV (tt and slow).
xmgdn1    gdummy  launch  ngd  vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=0.17e-12  as=0.17e-12  pd=1.68e-6 ps=1.68e-6 m=1
xmgdn2    ngd     y2      vss  vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=0.17e-12  as=0.17e-12  pd=1.68e-6 ps=1.68e-6 m=1
xmgdp1    gdummy  launch  vdda vdda sg13_lv_pmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmgdp2    gdummy  y2      vdda vdda sg13_lv_pmos w=1.2e-6 l=0.13e-6 ng=1 ad=0.408e-12 as=0.408e-12 pd=3.08e-6 ps=3.08e-6 m=1

* starved inverter and steering pair
* istv is never switched off. With launch low it flows from vdda through
* xmdummy while xmpre holds x at vdda. With launch high it moves to xmsteer
* and discharges x. Both steering gates swing to vdda.
* xmpre 0.8 um returns x to 90 % within 3.5 ns at code 31 at slow.
* The steering pair is 2.0/0.4 um for matching. A Vth offset between
* xmsteer and xmdummy moves the common source at the hand-over, and its
* charge comes off x; at 1.2/0.13 um the pair, with its NAND and the
* precharge, held 30 ps of the code-0 spread.
* xmstop sits below xmsteer, so x does not carry it. It drops 98 mV at tt
* with its gate at vdda, so istv steps from 0.66 to 0.56 V at launch. A
* copy of it under the dummy removed the step and halved the mirror gate's
* swing during a firing, but the offset between the two drops moved the
* common source at launch and widened the code-0 latency sigma at tt from
* 41 to 47 ps (20 samples, wtv_bias merged), so it was taken out.
xmpre     x       launch  vdda vdda sg13_lv_pmos w=0.8e-6 l=0.13e-6 ng=1 ad=0.272e-12 as=0.272e-12 pd=2.28e-6 ps=2.28e-6 m=1
xmsteer   x       launch  nstop vss sg13_lv_nmos w=2e-6   l=0.4e-6  ng=1 ad=0.68e-12  as=0.68e-12  pd=4.68e-6 ps=4.68e-6 m=1
xmstop    nstop   y4      istv vss  sg13_lv_nmos w=2.4e-6 l=0.13e-6 ng=1 ad=0.816e-12 as=0.816e-12 pd=5.48e-6 ps=5.48e-6 m=1
xmdummy   vdda    gdummy  istv vss  sg13_lv_nmos w=2e-6   l=0.4e-6  ng=1 ad=0.68e-12  as=0.68e-12  pd=4.68e-6 ps=4.68e-6 m=1

* x pulled to ground after the trip
* Once the steering has stopped, x would rest near the trip with the
* first stages half on. y3 pulls it down, which closes a loop of positive
* feedback through the first three stages, and only while launch is high,
* so the precharge never fights it.
* Minimum devices do, since they only finish x after the trip.
xmpd1     x       y3      npd  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmpd2     npd     launch  vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1

* code complements
xmc0n     c0b     c0      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc0p     c0b     c0      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc1n     c1b     c1      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc1p     c1b     c1      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc2n     c2b     c2      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc2p     c2b     c2      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc3n     c3b     c3      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc3p     c3b     c3      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc4n     c4b     c4      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc4p     c4b     c4      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc5n     c5b     c5      vss  vss  sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmc5p     c5b     c5      vdda vdda sg13_lv_pmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1

* switched units
* 32 units of their own, one a column in two mirrored rows, named by bit,
* row and column. Bit 0 and the spare unit on c5 share the middle pair of
* the common centroid, and the channel ties c5 low.
xu0u08    x       c0      c0b     vdda vss  wtv_vunit
xu1u09    x       c1      c1b     vdda vss  wtv_vunit
xu1l08    x       c1      c1b     vdda vss  wtv_vunit
xu2u07    x       c2      c2b     vdda vss  wtv_vunit
xu2u10    x       c2      c2b     vdda vss  wtv_vunit
xu2l07    x       c2      c2b     vdda vss  wtv_vunit
xu2l10    x       c2      c2b     vdda vss  wtv_vunit
xu3u05    x       c3      c3b     vdda vss  wtv_vunit
xu3u06    x       c3      c3b     vdda vss  wtv_vunit
xu3u11    x       c3      c3b     vdda vss  wtv_vunit
xu3u12    x       c3      c3b     vdda vss  wtv_vunit
xu3l05    x       c3      c3b     vdda vss  wtv_vunit
xu3l06    x       c3      c3b     vdda vss  wtv_vunit
xu3l11    x       c3      c3b     vdda vss  wtv_vunit
xu3l12    x       c3      c3b     vdda vss  wtv_vunit
xu4u01    x       c4      c4b     vdda vss  wtv_vunit
xu4u02    x       c4      c4b     vdda vss  wtv_vunit
xu4u03    x       c4      c4b     vdda vss  wtv_vunit
xu4u04    x       c4      c4b     vdda vss  wtv_vunit
xu4u13    x       c4      c4b     vdda vss  wtv_vunit
xu4u14    x       c4      c4b     vdda vss  wtv_vunit
xu4u15    x       c4      c4b     vdda vss  wtv_vunit
xu4u16    x       c4      c4b     vdda vss  wtv_vunit
xu4l01    x       c4      c4b     vdda vss  wtv_vunit
xu4l02    x       c4      c4b     vdda vss  wtv_vunit
xu4l03    x       c4      c4b     vdda vss  wtv_vunit
xu4l04    x       c4      c4b     vdda vss  wtv_vunit
xu4l13    x       c4      c4b     vdda vss  wtv_vunit
xu4l14    x       c4      c4b     vdda vss  wtv_vunit
xu4l15    x       c4      c4b     vdda vss  wtv_vunit
xu4l16    x       c4      c4b     vdda vss  wtv_vunit
xu5l09    x       c5      c5b     vdda vss  wtv_vunit

* antenna protection where the code lines enter
* The drain junction of an NMOS held off discharges each line while its
* Metal3 is etched. The kit's antenna diodes upset ngspice on a line that
* moves: the N+ one crawls, the p+ one fails a 100 us power-up ramp.
xmac0     c0      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmac1     c1      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmac2     c2      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmac3     c3      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmac4     c4      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1
xmac5     c5      vss     vss  vss  sg13_lv_nmos w=0.6e-6 l=0.13e-6 ng=1 ad=0.204e-12 as=0.204e-12 pd=1.88e-6 ps=1.88e-6 m=1

* restoring stages
* The first stage sets the trip, so it is sized for matching: 1.25 um2 of
* gate at 0.5 um gives about 3.5 mV of trip sigma for about 12 fF on x,
* and the 1.8 / 0.7 ratio keeps the trip near 0.45 vdda, where the
* switches are strong. The four stages after it restore the edge, 0.07 ns
* at code 31 at slow, so the one-shot delay does not move with the code.
xmr1n     y1      x       vss  vss  sg13_lv_nmos w=0.7e-6  l=0.5e-6 ng=1 ad=0.238e-12 as=0.238e-12 pd=2.08e-6 ps=2.08e-6 m=1
xmr1p     y1      x       vdda vdda sg13_lv_pmos w=1.8e-6  l=0.5e-6 ng=1 ad=0.612e-12 as=0.612e-12 pd=4.28e-6 ps=4.28e-6 m=1
xmr2n     y2      y1      vss  vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=0.17e-12  as=0.17e-12  pd=1.68e-6 ps=1.68e-6 m=1
xmr2p     y2      y1      vdda vdda sg13_lv_pmos w=1e-6   l=0.13e-6 ng=1 ad=0.34e-12  as=0.34e-12  pd=2.68e-6 ps=2.68e-6 m=1
xmr3n     y3      y2      vss  vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=0.17e-12  as=0.17e-12  pd=1.68e-6 ps=1.68e-6 m=1
xmr3p     y3      y2      vdda vdda sg13_lv_pmos w=1e-6   l=0.13e-6 ng=1 ad=0.34e-12  as=0.34e-12  pd=2.68e-6 ps=2.68e-6 m=1
xmr4n     y4      y3      vss  vss  sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1 ad=0.17e-12  as=0.17e-12  pd=1.68e-6 ps=1.68e-6 m=1
xmr4p     y4      y3      vdda vdda sg13_lv_pmos w=1e-6   l=0.13e-6 ng=1 ad=0.34e-12  as=0.34e-12  pd=2.68e-6 ps=2.68e-6 m=1
xmr5n     dout    y4      vss  vss  sg13_lv_nmos w=1e-6   l=0.13e-6 ng=1 ad=0.34e-12  as=0.34e-12  pd=2.68e-6 ps=2.68e-6 m=1
xmr5p     dout    y4      vdda vdda sg13_lv_pmos w=2e-6   l=0.13e-6 ng=1 ad=0.68e-12  as=0.68e-12  pd=4.68e-6 ps=4.68e-6 m=1

.ends wtv_vdelay

