* wtv powerup: analog chain through both supply orders

* ----------------------------------------------------------------------------
* powerup.sp   analog chain through power-up in both supply orders
* ----------------------------------------------------------------------------

* Two copies of the chain run side by side. Copy a ramps vddh first, copy b
* ramps vdda first. Each one-shot latch is forced set at t = 0 by .ic.

.param ramp    = 1u
.param tsecond = {0.3u + ramp}
.param tlaunch = {0.7u + 2*ramp}

* maximum step, 2 ns for a 1 us ramp
.csparam maxstep = {2n*ramp/1u}
.csparam tstop   = {tlaunch + 0.1u}
.csparam tlaunch = {tlaunch}

* ----------------------------------------------------------------------------
* Supplies and reference, copy a: vddh first
* ----------------------------------------------------------------------------
vddha   vddha  0     pwl(0 0 0.1u 0 {0.1u+ramp} {vddh})
vddaa   vddaa  0     pwl(0 0 {tsecond} 0 {tsecond+ramp} {vdd})
irefa   vddaa  irefa pwl(0 0 {tsecond} 0 {tsecond+ramp} 10u)
rrefa   vddaa  irefa 10meg

* ----------------------------------------------------------------------------
* Supplies and reference, copy b: vdda first
* ----------------------------------------------------------------------------
vddab   vddab  0     pwl(0 0 0.1u 0 {0.1u+ramp} {vdd})
vddhb   vddhb  0     pwl(0 0 {tsecond} 0 {tsecond+ramp} {vddh})
irefb   vddab  irefb pwl(0 0 0.1u 0 {0.1u+ramp} 10u)
rrefb   vddab  irefb 10meg

* ----------------------------------------------------------------------------
* Launch, 100 ps edges through 2 kOhm, high for 30 ns
* ----------------------------------------------------------------------------
vlaunch lsrc   0     pwl(0 0 {tlaunch} 0 {tlaunch+0.1n} {vdd} {tlaunch+30n} {vdd} {tlaunch+30.1n} 0)
rlaunca lsrc   launa 2k
rlaunb  lsrc   launb 2k

* ----------------------------------------------------------------------------
* Static pins: code 0, width 0, trim 16
* ----------------------------------------------------------------------------
rlowa   0      lowa  1k
rhia    vddaa  hia   1k
rlowb   0      lowb  1k
rhib    vddab  hib   1k

* ----------------------------------------------------------------------------
* Chain a
* ----------------------------------------------------------------------------
xbiasa  irefa istva iosa lowa lowa lowa lowa hia vddaa 0 wtv_bias
xdlya   launa istva lowa lowa lowa lowa lowa lowa douta vddaa 0 wtv_vdelay
xosa    douta iosa lowa lowa lowa pulsea porba vddaa 0 wtv_oneshot
xlsa    pulsea porba drivea vddaa vddha 0 wtv_lshv
xdrva   drivea outa vddha 0 wtv_driver
* pulser gate, an off-chip load, so a plain capacitor
cgatea  outa   0     2.5p

* ----------------------------------------------------------------------------
* Chain b
* ----------------------------------------------------------------------------
xbiasb  irefb istvb iosb lowb lowb lowb lowb hib vddab 0 wtv_bias
xdlyb   launb istvb lowb lowb lowb lowb lowb lowb doutb vddab 0 wtv_vdelay
xosb    doutb iosb lowb lowb lowb pulseb porbb vddab 0 wtv_oneshot
xlsb    pulseb porbb driveb vddab vddhb 0 wtv_lshv
xdrvb   driveb outb vddhb 0 wtv_driver
cgateb  outb   0     2.5p

* latch woken set
.ic v(xosa.q)={vdd} v(xosa.qb)=0 v(xosb.q)={vdd} v(xosb.qb)=0


.control
set num_threads=1

* a slower ramp is set by the caller's powerup_ramp, for example 100u
if $?powerup_ramp
  alterparam ramp = $powerup_ramp
  reset
end

save outa outb vddha vddhb pulsea pulseb porba porbb
tran $&maxstep $&tstop 0 $&maxstep

* peak before the launch, worst of both orders
let quiet  = time lt tlaunch - 10n
let active = time gt tlaunch
let peaka  = vecmax(v(outa)*quiet)
let peakb  = vecmax(v(outb)*quiet)
let outmax = peaka
if peakb > peaka
  let outmax = peakb
end

* full pulse after the launch in both orders
let vh    = vecmax(v(vddha))
let higha = vecmax(v(outa)*active)
let highb = vecmax(v(outb)*active)
let fired = 0
if higha >= 0.9*vh & highb >= 0.9*vh
  let fired = 1
end

if length(time) < 100
  echo "powerup: the transient did not finish"
  quit 1
end
echo "out_max_v = $&outmax"
echo "fired = $&fired"
.endc

.end
