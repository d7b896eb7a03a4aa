sequencer short enable pulses and an aborted wake-up
* ------------------------------------------------------------------
* seq_abort.sp
* Short enable pulses and an aborted wake-up
* ------------------------------------------------------------------

.param vccd = 1.8
.include $ROOT/spice/tia_seq.spice

* ------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------

* Pulses of 0.3 us and 0.8 us span at most two clock edges, so neither
* may reach bias_en. The wake-up at 4.1 us is dropped 2 us in and
* raised again at 7.1 us.
vclk   clk_src    0 pulse(0 {vccd} 250n 1n 1n 249n 500n)
ven    enable_src 0 pwl(0 0
+                       1.1u 0  1.101u {vccd}  1.4u {vccd}  1.401u 0
+                       2.1u 0  2.101u {vccd}  2.9u {vccd}  2.901u 0
+                       4.1u 0  4.101u {vccd}  6.1u {vccd}  6.101u 0
+                       7.1u 0  7.101u {vccd})
vrst   rst_n_src  0 pwl(0 0  0.1u 0  0.101u {vccd})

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
tran 5n 20u
wrdata seq_abort.txt v(clk) v(rst_n) v(enable) v(bias_en) v(startup) v(ready)
.endc

.end
