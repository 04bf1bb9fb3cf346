* wtv latency: code-0 and code-31 firings through the Gray counter

* ----------------------------------------------------------------------------
* latency31.sp   code-0 and code-31 latency of the whole channel
* ----------------------------------------------------------------------------

.include $ROOT/analog/wtv_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/channel_harness.inc

* first two loads of the channel deck, (2, 0) and (2, 31)
* The stimulus up to the first firing is that of the latency deck, so the
* code-0 firing repeats it. The run stops after the second firing.
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wtv_channel.vvp"] delay=300p

.save v(out) v(clk) v(mark_v) v(vddh)
.control
set num_threads=1
tran 10p 215n 0 50p
set filetype=binary
write channel.raw v(out) v(clk) v(mark_v) v(vddh)
.endc
.end
