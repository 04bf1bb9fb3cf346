* ----------------------------------------------------------------------------
* wtv_oneshot.sp   current-controlled one-shot with power-on reset
* ----------------------------------------------------------------------------

.subckt wtv_oneshot trig ios w0 w1 w2 pulse porb vdda vss

* ----------------------------------------------------------------------------
* Width current (8 - w) Iu, Iu = 1 uA
* ----------------------------------------------------------------------------

* unit 1.5 / 3 um, every unit has its own source switch so that the
* switch drop is the same in the reference and in each leg
xsref   sref  vss   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xmref   ios   ios   sref  vdda  sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=2

* base unit and binary legs, a leg is engaged while its width bit is low
xsbase  sbase vss   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmbase  nsum  ios   sbase vdda  sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xsw1    sleg1 w0    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmleg1  nsum  ios   sleg1 vdda  sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1
xsw2    sleg2 w1    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
xmleg2  nsum  ios   sleg2 vdda  sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=2
xsw4    sleg4 w2    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=4
xmleg4  nsum  ios   sleg4 vdda  sg13_lv_pmos w=1.5u l=3u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=4

* ----------------------------------------------------------------------------
* Timing capacitor and trip
* ----------------------------------------------------------------------------

* the current is steered to ground between pulses, so nsum never moves and
* the mirror gate sees no step when the pulse starts
xsctn   ct    q     nsum  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xsctp   ct    qbd   nsum  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xsdump  nsum  qbd   vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xmdis   ct    qbd   vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* discharge and dump gates, qb through two inverters
* They must move only once the latch has flipped. Gated by qb itself, xmdis
* half on held ct at the trip at 2 uA (width 6) at ff and 0 C, and the
* pulse never ended.
xdb1p   qbi   qb    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xdb1n   qbi   qb    vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xdb2p   qbd   qbi   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xdb2n   qbd   qbi   vss   vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* Ct, 0.62 pF MIM, 8 % under Ct = I W / 0.6 V because the trip sits high
xct     ct    vss   cap_cmim w=20.3u l=20.3u m=1

* trip inverter, threshold near 0.6 V
xtp     rstb  ct    vdda  vdda  sg13_lv_pmos w=2u   l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xtn     rstb  ct    vss   vss   sg13_lv_nmos w=0.3u l=0.5u  ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1

* ----------------------------------------------------------------------------
* Edge-set latch
* ----------------------------------------------------------------------------

* rising-edge detect, set_b is low for three inverter delays
xd1p    td1   trig  vdda  vdda  sg13_lv_pmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xd1n    td1   trig  vss   vss   sg13_lv_nmos w=0.3u l=0.5u  ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1
xd2p    td2   td1   vdda  vdda  sg13_lv_pmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xd2n    td2   td1   vss   vss   sg13_lv_nmos w=0.3u l=0.5u  ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1
xd3p    td3   td2   vdda  vdda  sg13_lv_pmos w=0.5u l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xd3n    td3   td2   vss   vss   sg13_lv_nmos w=0.3u l=0.5u  ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u m=1
xsp1    setb  trig  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xsp2    setb  td3   vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xsn1    setb  trig  ns1   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xsn2    ns1   td3   vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* q = nand(setb, qb)
xqp1    q     setb  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xqp2    q     qb    vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xqn1    q     setb  nq1   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xqn2    nq1   qb    vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* qb = nand(q, rstb, porb), reset wins over set
xrp1    qb    q     vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrp2    qb    rstb  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrp3    qb    porb  vdda  vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrn1    qb    q     nr1   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrn2    nr1   rstb  nr2   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xrn3    nr2   porb  vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* output
xop     pulse qb    vdda  vdda  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1
xon     pulse qb    vss   vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* ----------------------------------------------------------------------------
* Power-on reset
* ----------------------------------------------------------------------------

* Release is Vsg of xpd plus Vgs of xpn, at currents set by the rhigh
* load. Both run in moderate inversion (about 1 uA per square), where Vgs
* falls with temperature at about half its weak-inversion rate, so the
* release spreads mainly with process.

* diode, 3 / 4 um, about 0.9 uA at release
xpd     sense sense vdda  vdda  sg13_lv_pmos w=3u   l=4u    ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1

* load, 320 kOhm plus 225 kOhm; the reset draws 1.5 to 1.8 uA at 1.2 V
xpr1    sense rmid  vss   rhigh w=0.5u l=108u b=0 m=1
xpr2    rmid  vss   vss   rhigh w=0.5u l=76u  b=0 m=1

* shorts xpr2 while in reset, so the load is stronger until release and
* the reset reasserts 60 to 100 mV lower
xps     rmid  por   vss   vss   sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1

* detector, xpp mirrors xpd at 1 / 3, por high until xpn sinks more
xpp     por   sense vdda  vdda  sg13_lv_pmos w=1u   l=4u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xpn     por   sense vss   vss   sg13_lv_nmos w=0.6u l=2u    ng=1 ad=0.2p  as=0.2p  pd=1.88u ps=1.88u m=1
xbp     porb  por   vdda  vdda  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1
xbn     porb  por   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* estimated wire loads, Metal1 at about 0.1 fF/um
cw_sense sense vss   3f
cw_por   por   vss   2f

.ends wtv_oneshot
