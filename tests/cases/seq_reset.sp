sequencer reset with enable held high
* ------------------------------------------------------------------
* seq_reset.sp
* Reset release and reset during listening
* ------------------------------------------------------------------

.param vccd = 1.8
.include $ROOT/spice/tia_seq.spice

* ------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------

vclk   clk_src    0 pulse(0 {vccd} 250n 1n 1n 249n 500n)
ven    enable_src 0 pwl(0 0  0.2u 0  0.201u {vccd})
vrst   rst_n_src  0 pwl(0 0  2.1u 0  2.101u {vccd}  14.1u {vccd}  14.101u 0)

rclk   clk_src    clk    1k
ren    enable_src enable 1k
rrst   rst_n_src  rst_n  1k
cclk   clk    0 10f
cen    enable 0 10f
crst   rst_n  0 10f
cbias_en bias_en 0 20f
cstartup startup 0 20f
cready   ready   0 20f

xseq clk rst_n enable bias_en startup ready 0 tia_seq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rst_n) v(enable) v(bias_en) v(startup) v(ready)
tran 5n 16u
wrdata seq_reset.txt v(clk) v(rst_n) v(enable) v(bias_en) v(startup) v(ready)
.endc

.end
