.subckt bsc_swallow vccd vssd clk rst m0 m1 m2 s0 s1 mc fb

* CLOCK AND RESET
xclkbuf clk vssd vssd vccd vccd clk_int sky130_fd_sc_hd__clkbuf_4 $ eight falling-edge flops
xrstinv rst vssd vssd vccd vccd rst_n sky130_fd_sc_hd__inv_2
cw_clk_int clk_int vssd 5f
cw_rst_n rst_n vssd 4f

* TERMINAL COUNT
* The M counter runs M down to 1 and reloads at 1. Bit 0 is stored inverted so that reset
* leaves the counter at 1 and the first falling edge after reset is a reload.
xtc cm2 cm1 cm0_n vssd vssd vccd vccd tc sky130_fd_sc_hd__nor3_2
cw_tc tc vssd 4f

* M COUNTER
xcm0mux cm0_n m0 tc vssd vssd vccd vccd cm0n_d sky130_fd_sc_hd__mux2i_1
xcm0 clk_int cm0n_d rst_n vssd vssd vccd vccd cm0_n sky130_fd_sc_hd__dfrtn_1
xcm1dec cm1 cm0_n vssd vssd vccd vccd cm1_dec sky130_fd_sc_hd__xor2_1
xcm1mux cm1_dec m1 tc vssd vssd vccd vccd cm1_d sky130_fd_sc_hd__mux2_1
xcm1 clk_int cm1_d rst_n vssd vssd vccd vccd cm1 sky130_fd_sc_hd__dfrtn_1
xcm2brw cm1 cm0_n vssd vssd vccd vccd cm2_brw sky130_fd_sc_hd__and2b_1
xcm2dec cm2 cm2_brw vssd vssd vccd vccd cm2_dec sky130_fd_sc_hd__xor2_1
xcm2mux cm2_dec m2 tc vssd vssd vccd vccd cm2_d sky130_fd_sc_hd__mux2_1
xcm2 clk_int cm2_d rst_n vssd vssd vccd vccd cm2 sky130_fd_sc_hd__dfrtn_1
cw_cm0_n cm0_n vssd 2f
cw_cm1 cm1 vssd 2f
cw_cm2 cm2 vssd 2f

* S COUNTER
* Counts S down to 0 and stays there. mc is registered from the next state, so it changes
* one clock-to-output delay after the falling edge and never glitches.
xcs0dec cs0 cs1 vssd vssd vccd vccd cs0_dec sky130_fd_sc_hd__and2b_1
xcs0mux cs0_dec s0 tc vssd vssd vccd vccd cs0_d sky130_fd_sc_hd__mux2_1
xcs0 clk_int cs0_d rst_n vssd vssd vccd vccd cs0 sky130_fd_sc_hd__dfrtn_1
xcs1dec cs1 cs0 vssd vssd vccd vccd cs1_dec sky130_fd_sc_hd__and2_1
xcs1mux cs1_dec s1 tc vssd vssd vccd vccd cs1_d sky130_fd_sc_hd__mux2_1
xcs1 clk_int cs1_d rst_n vssd vssd vccd vccd cs1 sky130_fd_sc_hd__dfrtn_1
xmcor cs0_d cs1_d vssd vssd vccd vccd mc_d sky130_fd_sc_hd__or2_1
xmc clk_int mc_d rst_n vssd vssd vccd vccd mc sky130_fd_sc_hd__dfrtn_1
cw_cs0 cs0 vssd 2f
cw_cs1 cs1 vssd 2f
cw_mc mc vssd 3f

* FEEDBACK CLOCK
* fb rises at the reload edge and stays high for two prescaler cycles.
xtcdel clk_int tc rst_n vssd vssd vccd vccd tc_del sky130_fd_sc_hd__dfrtn_1
xfbor tc tc_del vssd vssd vccd vccd fb_d sky130_fd_sc_hd__or2_1
xfbreg clk_int fb_d rst_n vssd vssd vccd vccd fb_q sky130_fd_sc_hd__dfrtn_1
xfbbuf fb_q vssd vssd vccd vccd fb sky130_fd_sc_hd__buf_4 $ detector and logic
cw_tc_del tc_del vssd 1f
cw_fb_q fb_q vssd 1f

.ends bsc_swallow
