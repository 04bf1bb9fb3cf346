* wtv history: firing time against the code of the firing before

* ----------------------------------------------------------------------------
* history.sp   firing memory of the delay element and the one-shot
* ----------------------------------------------------------------------------
* Five firings at the row's spacing, every code bit switched together:
* codes 0 0 31 31 0, so the run holds the transitions 0-0, 0-31, 31-31 and
* 31-0. Code 0 is judged against the first firing, which leaves the
* operating point, and code 31 against a firing from the operating point in
* a short transient of its own. The spacing comes from the row.

.param k1=0 k2=0 k3=1 k4=1 k5=0
.param tfirst=5n tedge=75p twidth=30n tcode=100p
.csparam gap={spacing}

* supplies
vdda      vdda    0       {vdd}
vddh      vddh    0       {vddh}

* reference, Norton from vdda
iref      vdda    iref    10u
rref      vdda    iref    10meg

* trim 16 from the die register
rtrim4    vdda    trim4   1k
rtrim3    0       trim3   1k
rtrim2    0       trim2   1k
rtrim1    0       trim1   1k
rtrim0    0       trim0   1k

* code, changed halfway between launches, through the logic's output
* resistance
vcode     code_s  0       pwl(0 {k1*vdd}
+ {tfirst+0.5*spacing} {k1*vdd} {tfirst+0.5*spacing+tcode} {k2*vdd}
+ {tfirst+1.5*spacing} {k2*vdd} {tfirst+1.5*spacing+tcode} {k3*vdd}
+ {tfirst+2.5*spacing} {k3*vdd} {tfirst+2.5*spacing+tcode} {k4*vdd}
+ {tfirst+3.5*spacing} {k4*vdd} {tfirst+3.5*spacing+tcode} {k5*vdd})
rcode0    code_s  c0      2k
rcode1    code_s  c1      2k
rcode2    code_s  c2      2k
rcode3    code_s  c3      2k
rcode4    code_s  c4      2k

* launch, high for three counter periods, through the flop's output
* resistance
vlaunch   lsource 0       pwl(0 0
+ {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+twidth} {vdd} {tfirst+twidth+tedge} 0
+ {tfirst+spacing} 0 {tfirst+spacing+tedge} {vdd}
+ {tfirst+spacing+twidth} {vdd} {tfirst+spacing+twidth+tedge} 0
+ {tfirst+2*spacing} 0 {tfirst+2*spacing+tedge} {vdd}
+ {tfirst+2*spacing+twidth} {vdd} {tfirst+2*spacing+twidth+tedge} 0
+ {tfirst+3*spacing} 0 {tfirst+3*spacing+tedge} {vdd}
+ {tfirst+3*spacing+twidth} {vdd} {tfirst+3*spacing+twidth+tedge} 0
+ {tfirst+4*spacing} 0 {tfirst+4*spacing+tedge} {vdd}
+ {tfirst+4*spacing+twidth} {vdd} {tfirst+4*spacing+twidth+tedge} 0)
rlaunch   lsource launch  2k

* channel, width 0, into the pulser gate
xbias     iref istv ios trim0 trim1 trim2 trim3 trim4 vdda 0 wtv_bias
xdelay    launch istv c0 c1 c2 c3 c4 0 dout vdda 0 wtv_vdelay
xshot     dout ios 0 0 0 pulse porb vdda 0 wtv_oneshot
xshift    pulse porb hvin vdda vddh 0 wtv_lshv
xdriver   hvin out vddh 0 wtv_driver
cload     out     0       2.5p

* latch as the power-on reset leaves it
.ic v(xshot.q)=0

.control
set num_threads=1
set numdgt=10
set maxstep=62.5p
save v(launch) v(out) v(xbias.vbn) v(xbias.nout) v(istv) v(vdda) v(vddh)

* ----------------------------------------------------------------------------
* Code 31 from the operating point
* ----------------------------------------------------------------------------
alterparam k1=1
reset
tran 10p 25n 0 $maxstep
let lhalf = v(vdda)[0] / 2
let ohalf = v(vddh)[0] / 2
set lh = "$&lhalf"
set oh = "$&ohalf"
meas tran tref trig v(launch) val=$lh rise=1 targ v(out) val=$oh rise=1
set r31 = "$&tref"

* ----------------------------------------------------------------------------
* Five firings
* ----------------------------------------------------------------------------
alterparam k1=0
reset
set spacingv = "$&gap"
let stop = 5n + 4 * $spacingv + 20n
set stopv = "$&stop"
tran 10p $stopv 0 $maxstep
let vbnop = v(xbias.vbn)[0]
meas tran t1 trig v(launch) val=$lh rise=1 targ v(out) val=$oh rise=1
meas tran t2 trig v(launch) val=$lh rise=2 targ v(out) val=$oh rise=2
meas tran t3 trig v(launch) val=$lh rise=3 targ v(out) val=$oh rise=3
meas tran t4 trig v(launch) val=$lh rise=4 targ v(out) val=$oh rise=4
meas tran t5 trig v(launch) val=$lh rise=5 targ v(out) val=$oh rise=5
meas tran w1 trig v(out) val=$oh rise=1 targ v(out) val=$oh fall=1
meas tran w3 trig v(out) val=$oh rise=3 targ v(out) val=$oh fall=3

* mirror gate at each launch
let at2 = 5n + $spacingv
let at3 = 5n + 2 * $spacingv
let at4 = 5n + 3 * $spacingv
let at5 = 5n + 4 * $spacingv
meas tran v2 find v(xbias.vbn) at=$&at2
meas tran v3 find v(xbias.vbn) at=$&at3
meas tran v4 find v(xbias.vbn) at=$&at4
meas tran v5 find v(xbias.vbn) at=$&at5

* mirror gate, output and cascode drain through the firings
meas tran vbnhi max v(xbias.vbn) from=5n to=$stopv
meas tran vbnlo min v(xbias.vbn) from=5n to=$stopv
meas tran noutlo min v(xbias.nout) from=5n to=$stopv
meas tran istvlo min v(istv) from=5n to=$stopv

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let ref0 = t1
let ref31 = $r31
let shift00 = (t2 - ref0) * 1e12
let shift031 = (t3 - ref31) * 1e12
let shift3131 = (t4 - ref31) * 1e12
let shift310 = (t5 - ref0) * 1e12
* compose reads a list of signed numbers as one sum, so it gets magnitudes
let size00 = abs(shift00)
let size031 = abs(shift031)
let size3131 = abs(shift3131)
let size310 = abs(shift310)
compose sizes values $&size00 $&size031 $&size3131 $&size310
let history = vecmax(sizes) / 312.5
let kick2 = (v2 - vbnop) * 1000
let kick3 = (v3 - vbnop) * 1000
let kick4 = (v4 - vbnop) * 1000
let kick5 = (v5 - vbnop) * 1000
let size2 = abs(kick2)
let size3 = abs(kick3)
let size4 = abs(kick4)
let size5 = abs(kick5)
compose kicks values $&size2 $&size3 $&size4 $&size5
let kickmax = vecmax(kicks)
let swinghi = (vbnhi - vbnop) * 1000
let swinglo = (vbnop - vbnlo) * 1000
compose swings values $&swinghi $&swinglo
let swing = vecmax(swings)
let noutop = v(xbias.nout)[0]
let istvop = v(istv)[0]
let widthcode = (w3 / w1 - 1) * 100
let t0 = ref0 * 1e9
let t31 = ref31 * 1e9
echo "history: spacing $spacingv s"
echo "history: mirror gate at launches 2 to 5 against its operating point, mV: $&kick2 $&kick3 $&kick4 $&kick5"
echo "history: mirror output lowest $&noutlo V (operating point $&noutop V), cascode drain istv lowest $&istvlo V (operating point $&istvop V)"
echo "t0_ns = $&t0"
echo "t31_ns = $&t31"
echo "shift_0_after_0_ps = $&shift00"
echo "shift_31_after_0_ps = $&shift031"
echo "shift_31_after_31_ps = $&shift3131"
echo "shift_0_after_31_ps = $&shift310"
echo "history_lsb = $&history"
echo "vbn_kick_mv = $&kickmax"
echo "vbn_swing_mv = $&swing"
echo "width_code_pct = $&widthcode"
.endc
.end
