* ----------------------------------------------------------------------------
* wtv_bias.sp   high-swing cascoded trim mirror
* ----------------------------------------------------------------------------

.subckt wtv_bias iref istv ios trim0 trim1 trim2 trim3 trim4 vdda vss

* Mirror unit is 0.5/6 um (3 um2) at 0.333 uA. The trim 15 to 16 step then
* has a sigma of 0.2 unit, so trim stays monotonic beyond 3 sigma. Cascode
* unit is 0.5/0.5 um at the same current. The one-shot leg uses the same
* units, so every mirror device is one drawn unit.
* istv = 10 uA (56 + trim) / 30: 18.7 uA at trim 0, 24.0 uA at trim 16 and
* 29.0 uA at trim 31. 24 uA carries the drawn switched unit (MIM, switch,
* keeper and its wire) over the 0.64 V swing in one 312.5 ps step.

* cascode bias
* iref drops 0.15 V in rbias, so the cascode gates sit one drop above the
* mirror gate and every mirror drain settles near 0.18 V. istv holds within
* 1 % down to 0.25 V with no extra bias branch. The iref pin sits near 0.5 V.
xrbias    iref   vbn   vss    rppd w=0.5e-6 l=28.8e-6 b=0 m=1

* reference, 30 units
xmref     nref   vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=30
xmrefc    vbn    iref  nref vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=30

* base, 56 units
xmbase    nout   vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=56

* trim legs, 1 to 16 units
* Switches sit under the shared cascode, so their few mV drop never reaches
* the output. Switch width scales with the leg to keep that drop equal.
xmleg0    nleg0  vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=1
xmleg1    nleg1  vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=2
xmleg2    nleg2  vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=4
xmleg3    nleg3  vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=8
xmleg4    nleg4  vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=16
xmsw0     nout   trim0 nleg0 vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=1
xmsw1     nout   trim1 nleg1 vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=2
xmsw2     nout   trim2 nleg2 vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=4
xmsw3     nout   trim3 nleg3 vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=8
xmsw4     nout   trim4 nleg4 vss sg13_lv_nmos w=0.3e-6 l=0.13e-6 ng=1 ad=0.102e-12 as=0.102e-12 pd=1.28e-6 ps=1.28e-6 m=16

* output cascode, 72 units at mid trim
xmcas     istv   iref  nout vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=72

* one-shot leg, 6 units (2.0 uA)
xmos      nos    vbn   vss vss sg13_lv_nmos w=0.5e-6 l=6e-6   ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=6
xmosc     ios    iref  nos vss sg13_lv_nmos w=0.5e-6 l=0.5e-6 ng=1 ad=0.17e-12 as=0.17e-12 pd=1.68e-6 ps=1.68e-6 m=6

.ends wtv_bias
