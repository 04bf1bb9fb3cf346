* wtv iq: analog core idle between firings at code 31

* ----------------------------------------------------------------------------
* iq.sp   quiescent current of the analog core, from a transient
* ----------------------------------------------------------------------------
* An operating point can settle a latch anywhere, so the current is averaged
* over a settled stretch of a transient with the clock running.

.include $ROOT/analog/wtv_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, reference on its own supply
vdda      vdda     0  {vdd}
vddh      vddh     0  {vddh}
vref      refsup   0  {vdd}
iiref     refsup   iref  10u
riref     refsup   iref  10meg

* clock running, no firing
vclk      clk_src  0  pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clk_src  clk  1k
rrst      vdda     rst_n  2k
rfire     0        fire   2k

* code 31, trim 16, width 0
rc4       vdda     code4  2k
rc3       vdda     code3  2k
rc2       vdda     code2  2k
rc1       vdda     code1  2k
rc0       vdda     code0  2k
rt4       vdda     trim4  1k
rt3       0        trim3  1k
rt2       0        trim2  1k
rt1       0        trim1  1k
rt0       0        trim0  1k
rw2       0        w2     1k
rw1       0        w1     1k
rw0       0        w0     1k

xchannel  clk rst_n fire code0 code1 code2 code3 code4
+         trim0 trim1 trim2 trim3 trim4 w0 w1 w2 iref out vdda vddh 0 wtv_channel
* 2.5 pF gate of the external pulser
cgate     out      0  2.5p

* latch as the power-on reset leaves it
.ic v(xchannel.xoneshot.q)=0

.control
set num_threads=1
tran 10p 400n 0 50p
meas tran ia avg i(vdda) from=300n to=400n
meas tran ir avg i(vref) from=300n to=400n
if ia > -1e-6
  echo "iq: vdda current $&ia A is not a load current"
  quit 1
end
let core = -(ia + ir) * 1e6
echo "core_ua = $&core"
.endc
.end
