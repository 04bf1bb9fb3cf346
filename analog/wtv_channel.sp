* ----------------------------------------------------------------------------
* wtv_channel.sp   transmit channel top, analog core and driver
* ----------------------------------------------------------------------------

.subckt wtv_channel clk rst_n fire code0 code1 code2 code3 code4
+ trim0 trim1 trim2 trim3 trim4 w0 w1 w2 iref out vdda vddh vss

* launch flop
* Kept on vdda so that logic supply noise never moves the launch edge. Q
* drives the steering pair with no gate in between.
xlaunch   launch clk fire rst_n vdda vss sg13g2_dfrbpq_1

* bias and delay element
* The delay element's spare unit (c5) stays off in the channel.
xbias     iref istv ios trim0 trim1 trim2 trim3 trim4 vdda vss wtv_bias
xdelay    launch istv code0 code1 code2 code3 code4 vss dout vdda vss wtv_vdelay

* one-shot, level shifter, driver
xoneshot  dout ios w0 w1 w2 pulse porb vdda vss wtv_oneshot
xlshv     pulse porb gate vdda vddh vss wtv_lshv
xdriver   gate out vddh vss wtv_driver

* estimated wire loads
* Metal2 at about 0.1 fF/um over the lengths of a 60 um by 80 um core
cw_launch launch vss 3f
cw_istv   istv   vss 4f
cw_ios    ios    vss 8f
cw_dout   dout   vss 3f
cw_pulse  pulse  vss 5f
cw_porb   porb   vss 5f
cw_gate   gate   vss 8f

.ends wtv_channel
