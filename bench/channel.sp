* wtv channel: five loads fired through the Gray counter

* ----------------------------------------------------------------------------
* channel.sp   whole channel, logic through d_cosim
* ----------------------------------------------------------------------------

.include $ROOT/analog/wtv_channel.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/channel_harness.inc

* loads (2, 0), (2, 31), (3, 0), (3, 10), (4, 21)
.model cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wtv_channel.vvp"] delay=300p

.save v(out) v(clk) v(mark_v) v(vddh)
.control
set num_threads=1
tran 10p 580n 0 20p
set filetype=binary
write channel.raw v(out) v(clk) v(mark_v) v(vddh)
.endc
.end
