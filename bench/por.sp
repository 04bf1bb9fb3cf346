* wtv por: one-shot power-on reset, vdda ramped slowly up and down

* ----------------------------------------------------------------------------
* por.sp   release and reassert voltage of the power-on reset
* ----------------------------------------------------------------------------

.param tramp = 100u
.param thold = 10u
.csparam ttop = {tramp + thold/2}
.csparam tend = {2*tramp + thold}

* Tighter truncation-error control, so the step is already short when porb
* switches; at the default of 7, about two runs in a hundred stopped there
* with "timestep too small".
.option trtol=1

* ----------------------------------------------------------------------------
* Supplies, vddh already up
* ----------------------------------------------------------------------------
vdda      vdda     0     pwl(0 0 {tramp} {vdd} {tramp+thold} {vdd} {2*tramp+thold} 0)
vddh      vddh     0     {vddh}

* ----------------------------------------------------------------------------
* ios, 2 uA through a mirror of the bias unit
* ----------------------------------------------------------------------------
vref      refsup   0     {vdd}
iiref     refsup   iref  2u
riref     refsup   iref  10meg
xmi1      iref     iref  0     0     sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1
xmi2      ios      iref  0     0     sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1

* ----------------------------------------------------------------------------
* Static pins: no trigger, width 0
* ----------------------------------------------------------------------------
rtrig     0        trig  2k
rw0       0        w0    1k
rw1       0        w1    1k
rw2       0        w2    1k

* ----------------------------------------------------------------------------
* One-shot, loaded by the level shifter and driver
* ----------------------------------------------------------------------------
xoneshot  trig ios w0 w1 w2 pulse porb vdda 0 wtv_oneshot
xlshv     pulse porb gate vdda vddh 0 wtv_lshv
xdriver   gate out vddh 0 wtv_driver
* estimated wire loads, as in the channel
cw_ios    ios      0     8f
cw_pulse  pulse    0     5f
cw_porb   porb     0     5f
cw_gate   gate     0     8f
* pulser gate, an off-chip load, so a plain capacitor
cgate     out      0     2.5p

.control
set num_threads=1
let maxstep = 100n
save vdda porb
tran $&maxstep $&tend 0 $&maxstep

* porb against half of vdda, from 0.3 V up and from the top down; meas is
* not used because its own "name = value" lines would be read as figures
let va     = v(vdda)
let up     = time lt ttop
let down   = time gt ttop
let d      = v(porb) - 0.5*va
let index  = vector(length(time))
let none   = 1e9
let k0 = vecmin(index + none*(1 - (up and (va gt 0.3))))
let k1 = vecmin(index + none*(1 - (up and (va gt 0.3) and (d gt 0))))
let k2 = vecmin(index + none*(1 - (down and (d lt 0))))
if k0 >= length(time) | k1 >= length(time) | k2 >= length(time)
  echo "por: porb never released or never reasserted"
  quit 1
end
if d[$&k0] >= 0
  echo "por: porb is not held low at vdda = 0.3 V"
  quit 1
end

* released once, and high until the ramp down starts
let kt = vecmax(index*up)
let after = (index ge k1) and (index le kt)
if vecmin(d*after + none*(1 - after)) <= 0
  echo "por: porb falls again after its release"
  quit 1
end

let kb = k1 - 1
let release = va[$&kb] - d[$&kb]*(va[$&k1] - va[$&kb])/(d[$&k1] - d[$&kb])
let kb = k2 - 1
let reassert = va[$&kb] - d[$&kb]*(va[$&k2] - va[$&kb])/(d[$&k2] - d[$&kb])
echo "release_v = $&release"
echo "reassert_v = $&reassert"
.endc

.end
