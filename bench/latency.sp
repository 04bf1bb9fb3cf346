* wtv latency: one code-0 firing through the Gray counter

* ----------------------------------------------------------------------------
* latency.sp   code-0 latency of the whole channel
* ----------------------------------------------------------------------------

.include $ROOT/analog/wtv_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/channel_harness.inc

* one load (2, 0)
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wtv_latency.vvp"] delay=300p

.save v(out) v(clk) v(mark_v) v(vddh)
.control
set num_threads=1
tran 10p 110n 0 50p
set filetype=binary
write channel.raw v(out) v(clk) v(mark_v) v(vddh)
.endc
.end
