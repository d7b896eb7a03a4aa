* ------------------------------------------------------------------
* tia_seq.spice
* Sequencer module under d_cosim, with its bridges
* ------------------------------------------------------------------

.subckt tia_seq clk rst_n enable bias_en startup ready vssd

aseq_in  [%vd(clk vssd) %vd(rst_n vssd) %vd(enable vssd)] [clk_d rst_n_d enable_d] seq_in
aseq     [clk_d rst_n_d enable_d] [bias_en_d startup_d ready_d] seq_logic
aseq_out [bias_en_d startup_d ready_d] [%vd(bias_en vssd) %vd(startup vssd) %vd(ready vssd)] seq_out

* The d_cosim delay of 1 ns stands in for clock-to-output. Every delay and
* edge is written out, because XSPICE defaults each of them to 1 ns.
* ngspice lowercases the sim_args path, so a deck run by hand needs a project
* root in lower case. Sign-off links the module into its run folder instead.
.model seq_in    adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=100p fall_delay=100p
.model seq_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/cosim/tia_seq.vvp"] delay=1n
.model seq_out   dac_bridge out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=1n t_fall=1n

.ends tia_seq
