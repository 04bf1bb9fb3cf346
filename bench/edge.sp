* wtv edge: level shifter and driver into the 2.5 pF pulser gate

* ----------------------------------------------------------------------------
* edge.sp   output edge of level shifter and driver
* ----------------------------------------------------------------------------

* supplies
vdda    vdda  0     {vdd}
vddh    vddh  0     {vddh}
vss     vss   0     0

* one-shot pulse, 100 ps edges through 2 kOhm, the one-shot output stage
vsrc    src   0     pwl(0 0 2n 0 2.1n {vdd} 22n {vdd} 22.1n 0)
rsrc    src   pulse 2k
rpor    vdda  porb  2k

* pulser gate, an off-chip load, so a plain capacitor
xlshv   pulse porb  drive vdda vddh vss wtv_lshv
xdrv    drive out   vddh  vss  wtv_driver
cgate   out   vss   2.5p


.control
set num_threads=1
let maxstep = 10p
tran $&maxstep 40n 0 $&maxstep

* input and output for the datasheet plot, in the run's own folder
set wr_singlescale
set wr_vecnames
wrdata edge_wave.txt v(pulse) v(out)

* first sample past each threshold, then a linear step back; meas is not used
* because its own "name = value" lines would be read as figures
let vout  = v(out)
let vh    = vecmax(v(vddh))
let index = vector(length(time))
let after = time gt 12n
let none  = 1e9
let k1 = vecmin(index + none*(vout lt 0.1*vh))
let k2 = vecmin(index + none*(vout lt 0.9*vh))
let k3 = vecmin(index + none*(1 - (after and (vout lt 0.9*vh))))
let k4 = vecmin(index + none*(1 - (after and (vout lt 0.1*vh))))
if k1 >= length(time) | k2 >= length(time) | k3 >= length(time) | k4 >= length(time)
  echo "edge: an output edge is missing"
  quit 1
end

let level = 0.1*vh
let kb = k1 - 1
let t1 = time[$&kb] + (level - vout[$&kb])*(time[$&k1] - time[$&kb])/(vout[$&k1] - vout[$&kb])
let level = 0.9*vh
let kb = k2 - 1
let t2 = time[$&kb] + (level - vout[$&kb])*(time[$&k2] - time[$&kb])/(vout[$&k2] - vout[$&kb])
let kb = k3 - 1
let t3 = time[$&kb] + (level - vout[$&kb])*(time[$&k3] - time[$&kb])/(vout[$&k3] - vout[$&kb])
let level = 0.1*vh
let kb = k4 - 1
let t4 = time[$&kb] + (level - vout[$&kb])*(time[$&k4] - time[$&kb])/(vout[$&k4] - vout[$&kb])

if t2 > t1 & t3 > t2 & t4 > t3
  let rise = (t2 - t1)*1e9
  let fall = (t4 - t3)*1e9
  echo "rise_ns = $&rise"
  echo "fall_ns = $&fall"
else
  echo "edge: the output edges are out of order"
  quit 1
end
.endc

.end
