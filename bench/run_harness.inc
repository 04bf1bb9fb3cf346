* ----------------------------------------------------------------------------
* run_harness.inc   channel harness with trim and width as parameters
* ----------------------------------------------------------------------------
* The deck that includes it names the cosim model (cosim) and the run, and
* sets the parameters trim_code (0 to 31) and width_code (0 to 7).

* supplies and reference
vdda      vdda   0  {vdd}
vddh      vddh   0  {vddh}
iiref     vdda   iref  10u
riref     vdda   iref  10meg

* clock, 100 MHz
vclk      clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk      clk_src clk 1k
* counter strobe, 2 ns after each clock edge
vstrobe   strobe  0 pulse(0 {vdd} 7n 50p 50p 4.95n 10n)

* digital side
* The bridges switch at mid-rail and add 1 ps. The cosim model carries the
* logic's clock-to-output delay of about 0.3 ns.
aclk      [clk strobe] [dclk dstrobe] bridge_in
acosim    [dstrobe dclk] [mark rst_n c4 c3 c2 c1 c0 fire] cosim
aout      [fire c4 c3 c2 c1 c0 rst_n mark] [fire_v c4_v c3_v c2_v c1_v c0_v rst_v mark_v] bridge_out

.model bridge_in  adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* logic outputs, through the output resistance of a small cell
rfire     fire_v  fire   2k
rc4       c4_v    code4  2k
rc3       c3_v    code3  2k
rc2       c2_v    code2  2k
rc1       c1_v    code1  2k
rc0       c0_v    code0  2k
rrst      rst_v   rst_n  2k

* static trim and width from the die registers
* Each register bit drives its pin through 1 kOhm from vdda or ground. Bit k
* of a code is floor(code / 2^k) - 2 floor(code / 2^(k+1)).
vt4       trim4_q 0       {vdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
vt3       trim3_q 0       {vdd*(floor(trim_code/8)  - 2*floor(trim_code/16))}
vt2       trim2_q 0       {vdd*(floor(trim_code/4)  - 2*floor(trim_code/8))}
vt1       trim1_q 0       {vdd*(floor(trim_code/2)  - 2*floor(trim_code/4))}
vt0       trim0_q 0       {vdd*(floor(trim_code)    - 2*floor(trim_code/2))}
vw2       w2_q    0       {vdd*(floor(width_code/4) - 2*floor(width_code/8))}
vw1       w1_q    0       {vdd*(floor(width_code/2) - 2*floor(width_code/4))}
vw0       w0_q    0       {vdd*(floor(width_code)   - 2*floor(width_code/2))}
rt4       trim4_q trim4   1k
rt3       trim3_q trim3   1k
rt2       trim2_q trim2   1k
rt1       trim1_q trim1   1k
rt0       trim0_q trim0   1k
rw2       w2_q    w2      1k
rw1       w1_q    w1      1k
rw0       w0_q    w0      1k

* channel into the pulser gate
xchannel  clk rst_n fire code0 code1 code2 code3 code4
+         trim0 trim1 trim2 trim3 trim4 w0 w1 w2 iref out vdda vddh 0 wtv_channel
* 2.5 pF gate of the external pulser
cgate     out    0  2.5p

* latch as the power-on reset leaves it
* An operating point cannot settle the one-shot latch, because a set latch
* charges Ct until its own trip resets it. The powerup bench shows the
* reset itself, with the latch forced set.
.ic v(xchannel.xoneshot.q)=0
