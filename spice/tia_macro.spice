* ------------------------------------------------------------------
* tia_macro.spice
* Macro pins around the TIA and its sequencer
* ------------------------------------------------------------------

.subckt tia_macro vdda vssa vccd vssd inp inn outp outn vcm ibias clk rst_n enable gain_lo ready

xtia vdda vssa inp inn outp outn vcm ibias bias_en startup gain_sw tia

* ------------------------------------------------------------------
* Sequencer and its pin drivers
* ------------------------------------------------------------------

* The bridges meet the pins and the bias block only through the kit's own
* cells on vccd, so the logic's edges, drive and leakage come from transistors.
xseq clk_s rst_n_s enable_s bias_en_s startup_s ready_s vssd tia_seq

* input buffers
xin_clk    clk       vssd vssd vccd vccd clk_s     sky130_fd_sc_hd__clkbuf_1
xin_rst_n  rst_n     vssd vssd vccd vccd rst_n_s   sky130_fd_sc_hd__buf_1
xin_enable enable    vssd vssd vccd vccd enable_s  sky130_fd_sc_hd__buf_1
xin_gain   gain_lo   vssd vssd vccd vccd gain_lo_s sky130_fd_sc_hd__buf_1

* output drivers
xout_bias_en bias_en_s vssd vssd vccd vccd bias_en sky130_fd_sc_hd__buf_2
xout_startup startup_s vssd vssd vccd vccd startup sky130_fd_sc_hd__buf_2
xout_ready   ready_s   vssd vssd vccd vccd ready   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Gain switches
* ------------------------------------------------------------------

* The switch gates follow bias_en as well as the pin, so that in power-down
* every gate that could conduct sits at its off rail, whatever gain_lo holds.
xgain gain_lo_s bias_en vssd vssd vccd vccd gain_sw sky130_fd_sc_hd__and2_1

.ends tia_macro
