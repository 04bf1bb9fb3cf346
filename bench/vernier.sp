* wtv vernier: drawn core over 32 codes at trim 16

* ----------------------------------------------------------------------------
* vernier.sp   core delay and DNL over the 32 codes
* ----------------------------------------------------------------------------

.include $ROOT/analog/wtv_oneshot.sp

.param code0=0 code1=0 code2=0 code3=0 code4=0

* supplies, reference Norton from vdda
vdda      vdda    0       {vdd}
iiref     vdda    iref    10u
riref     vdda    iref    10meg

* launch through the flop's output resistance
vlaunch   lsource 0       pwl(0 0 1n 0 1.075n {vdd} 31n {vdd} 31.075n 0)
rlaunch   lsource launch  2k

* trim 16 from the die register
rtrim4    vdda    trim4   1k
rtrim3    0       trim3   1k
rtrim2    0       trim2   1k
rtrim1    0       trim1   1k
rtrim0    0       trim0   1k

* code from the logic, through its output resistance
vcode0    c0_s    0       {code0*vdd}
rcode0    c0_s    c0      2k
vcode1    c1_s    0       {code1*vdd}
rcode1    c1_s    c1      2k
vcode2    c2_s    0       {code2*vdd}
rcode2    c2_s    c2      2k
vcode3    c3_s    0       {code3*vdd}
rcode3    c3_s    c3      2k
vcode4    c4_s    0       {code4*vdd}
rcode4    c4_s    c4      2k

* core, with the one-shot as the load of dout
xbias     iref istv ios trim0 trim1 trim2 trim3 trim4 vdda 0 wtv_bias
xdelay    launch istv c0 c1 c2 c3 c4 0 dout vdda 0 wtv_vdelay
xshot     dout ios 0 0 0 pulse porb vdda 0 wtv_oneshot

* latch as the power-on reset leaves it
.ic v(xshot.q)=0

.control
set num_threads=1
let maxstep = 20p
let delays = vector(32)
let lags = vector(3)
let code = 0
save launch dout vdda xdelay.x xdelay.y1 xdelay.xu0u08_plate xdelay.plate4u01
while code < 32
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam code3 = $&bit3
  alterparam code4 = $&bit4
  reset

  * the transient ends about 2 ns past the slowest corner's edge
  let stop = 6n + code * 0.45n
  tran $&maxstep $&stop 0 $&maxstep

  * launch and dout at half of vdda, first sample past, then back linearly
  let half  = vecmax(v(vdda)) / 2
  let index = vector(length(time))
  let none  = 1e9
  let ka = vecmin(index + none*(v(launch) lt half))
  let kd = vecmin(index + none*(v(dout) lt half))
  if ka >= length(time) | kd >= length(time) | ka < 1 | kd < 1
    echo "vernier: no dout edge at code $&code"
    quit 1
  end
  if v(dout)[0] > half
    echo "vernier: dout is high before launch at code $&code"
    quit 1
  end
  let kb = ka - 1
  let ta = time[kb] + (half - v(launch)[kb])*(time[ka] - time[kb])/(v(launch)[ka] - v(launch)[kb])
  let kb = kd - 1
  let td = time[kb] + (half - v(dout)[kb])*(time[kd] - time[kb])/(v(dout)[kd] - v(dout)[kb])
  let delays[code] = (td - ta) * 1e9

  * switch lag at code 31, where the first restoring stage trips: a plate
  * that follows x through Ron stays Ron Cu times the slope above it. The
  * bit-0 unit sits mid-array and plate4u01 at the far end of the x bus.
  if code = 31
    let ky = vecmin(index + none*(v(xdelay.y1) lt half))
    let kn = ky + 1
    let kb = ky - 1
    let slope = (v(xdelay.x)[kb] - v(xdelay.x)[kn]) / (time[kn] - time[kb])
    let lags[0] = v(xdelay.x)[ky]
    let lags[1] = (v(xdelay.xu0u08_plate)[ky] - v(xdelay.x)[ky]) / slope * 1e12
    let lags[2] = (v(xdelay.plate4u01)[ky] - v(xdelay.x)[ky]) / slope * 1e12
  end
  destroy all
  let code = code + 1
end

* end-point DNL
let span = delays[31] - delays[0]
if span <= 0
  echo "vernier: span $&span ns is not positive"
  quit 1
end
let lsb = span / 31
let worst = 0
let monotonic = 1
let code = 1
while code < 32
  let previous = code - 1
  let dnl = (delays[code] - delays[previous]) / lsb - 1
  if abs(dnl) > worst
    let worst = abs(dnl)
  end
  if delays[code] <= delays[previous]
    let monotonic = 0
  end
  let code = code + 1
end
let first = delays[0]
print delays
echo "t0_ns = $&first"
echo "span_ns = $&span"
echo "monotonic = $&monotonic"
echo "dnl_lsb = $&worst"
let trip = lags[0]
let lag0 = lags[1]
let lag4 = lags[2]
if lag0 <= 0 | lag4 <= 0
  echo "vernier: no switch lag found at code 31"
  quit 1
end
echo "trip_v = $&trip"
echo "lag_bit0_ps = $&lag0"
echo "lag_bit4_ps = $&lag4"
.endc

.end
