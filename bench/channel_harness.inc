* ----------------------------------------------------------------------------
* channel_harness.inc   supplies, clock, cosim logic and channel for decks
* ----------------------------------------------------------------------------
* The deck that includes it names the cosim model (cosim) and the run.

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

* static trim 16 and width 0 from the die registers
rt4       vdda    trim4  1k
rt3       0       trim3  1k
rt2       0       trim2  1k
rt1       0       trim1  1k
rt0       0       trim0  1k
rw2       0       w2     1k
rw1       0       w1     1k
rw0       0       w0     1k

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
