.subckt bsc_outbuf vdda vssa vccd vssd ip in qp qn ib ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb

* BIAS
* The converters take no bias current. The diode still sinks ib so that the bias block sees the
* load that the other blocks give it.
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ib ib vssa 2f

* CML TO CMOS CONVERTERS
* Each CML line is AC-coupled into an inverter biased from its own output through 12 kohm, 0.5 pF
* and 12 kohm. The input settles where the output's mean equals it, so the inverter's own offset
* and its line's uneven edges cancel. The feedback pulls all four duty cycles alike toward the trip
* point, to about 49.3%, which cancels between I and Q. The 0.5 pF keeps the output's full swing
* off the CML line: a plain 12 kohm fed back 70 uA, which moved the line by 60 mV and upset the
* divider at a 600 MHz ring. The loop settles in about 20 ns. The second stage is a nand with
* pd_b that holds the converter output high in power-down, where the first stage floats.
* The inverter's trip point sets the duty cycle, so its threshold mismatch does. The pfet is 8.5 um^2
* (3.7 mV at A_VT 10.89 mV um) and the nfet 4.6 um^2 (2.5 mV at 5.46 mV um), 2.1 mV at the trip
* point against 3.0 mV at 12/0.35 and 8/0.3. The trip point sits 44 mV lower at tt, which centres
* the outputs' duty cycle at 50.0 to 50.7% in place of 48.8 to 49.8%.
xcc_ip ip ac_ip sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrf_ip amp_ip fb_ip vssa sky130_fd_pr__res_high_po w=0.35 l=13
xcf_ip fb_ip vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrb_ip fb_ip ac_ip vssa sky130_fd_pr__res_high_po w=0.35 l=13
xmap_ip amp_ip ac_ip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xman_ip amp_ip ac_ip foot_ip vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=0.42 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmaf_ip foot_ip pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_ip conv_ip amp_ip vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsh_ip conv_ip pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_ip conv_ip amp_ip stack_ip vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_ip stack_ip pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_in in ac_in sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrf_in amp_in fb_in vssa sky130_fd_pr__res_high_po w=0.35 l=13
xcf_in fb_in vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrb_in fb_in ac_in vssa sky130_fd_pr__res_high_po w=0.35 l=13
xmap_in amp_in ac_in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xman_in amp_in ac_in foot_in vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=0.42 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmaf_in foot_in pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_in conv_in amp_in vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsh_in conv_in pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_in conv_in amp_in stack_in vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_in stack_in pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_qp qp ac_qp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrf_qp amp_qp fb_qp vssa sky130_fd_pr__res_high_po w=0.35 l=13
xcf_qp fb_qp vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrb_qp fb_qp ac_qp vssa sky130_fd_pr__res_high_po w=0.35 l=13
xmap_qp amp_qp ac_qp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xman_qp amp_qp ac_qp foot_qp vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=0.42 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmaf_qp foot_qp pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_qp conv_qp amp_qp vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsh_qp conv_qp pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_qp conv_qp amp_qp stack_qp vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_qp stack_qp pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_qn qn ac_qn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrf_qn amp_qn fb_qn vssa sky130_fd_pr__res_high_po w=0.35 l=13
xcf_qn fb_qn vssa sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrb_qn fb_qn ac_qn vssa sky130_fd_pr__res_high_po w=0.35 l=13
xmap_qn amp_qn ac_qn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58
xman_qn amp_qn ac_qn foot_qn vssa sky130_fd_pr__nfet_01v8_lvt w=11 l=0.42 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmaf_qn foot_qn pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_qn conv_qn amp_qn vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsh_qn conv_qn pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_qn conv_qn amp_qn stack_qn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_qn stack_qn pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC CLOCKS
xinvl_i conv_in vssd vssd vccd vccd logic_i sky130_fd_sc_hd__clkinv_1
xinvl_ib conv_ip vssd vssd vccd vccd logic_ib sky130_fd_sc_hd__clkinv_1
xinvl_q conv_qn vssd vssd vccd vccd logic_q sky130_fd_sc_hd__clkinv_1
xinvl_qb conv_qp vssd vssd vccd vccd logic_qb sky130_fd_sc_hd__clkinv_1

* CONTROL INPUTS
xinvpd analog_pd vssd vssd vccd vccd pd_b sky130_fd_sc_hd__inv_1
xinvref ref_clk vssd vssd vccd vccd ref_b sky130_fd_sc_hd__clkinv_1

* LOCK GATE AND PLL SIDE OF THE MUX
* Each gate flip-flop changes just after its own clock falls, while that clock is low.
xnorreq bypass ref_sel_p ref_sel_n vssd vssd vccd vccd req_free sky130_fd_sc_hd__nor3_1
xandreq out_en req_free vssd vssd vccd vccd pll_req sky130_fd_sc_hd__and2_1
xsync1 logic_i pll_req pd_b vssd vssd vccd vccd pll_meta sky130_fd_sc_hd__dfrtp_1
xsync2 logic_i pll_meta pd_b vssd vssd vccd vccd pll_on sky130_fd_sc_hd__dfrtp_1
* pll_on changes just after I rises. The QB gate samples it through the I gate because its own edge
* comes only a quarter period later.
xgate_i logic_i pll_on pd_b vssd vssd vccd vccd gate_i sky130_fd_sc_hd__dfrtn_1
xgate_q logic_q pll_on pd_b vssd vssd vccd vccd gate_q sky130_fd_sc_hd__dfrtn_1
xgate_ib logic_ib pll_on pd_b vssd vssd vccd vccd gate_ib sky130_fd_sc_hd__dfrtn_1
xgate_qb logic_qb gate_i pd_b vssd vssd vccd vccd gate_qb sky130_fd_sc_hd__dfrtn_1

* REFERENCE SIDE OF THE MUX
xorgate gate_i gate_q gate_ib gate_qb vssd vssd vccd vccd gate_any sky130_fd_sc_hd__or4_1
xnoridle gate_any pll_on vssd vssd vccd vccd pll_idle sky130_fd_sc_hd__nor2_1
xandref bypass pll_idle vssd vssd vccd vccd ref_req sky130_fd_sc_hd__and2_1
xsyncref ref_clk ref_req vssd vssd vccd vccd ref_meta sky130_fd_sc_hd__dfxtp_1
xselp ref_b ref_meta vssd vssd vccd vccd ref_sel_p sky130_fd_sc_hd__dfxtp_1
xseln ref_clk ref_sel_p vssd vssd vccd vccd ref_sel_n sky130_fd_sc_hd__dfxtp_1
xrefp ref_clk ref_sel_p vssd vssd vccd vccd ref_gated_p sky130_fd_sc_hd__nand2_1
xrefn ref_b ref_sel_n vssd vssd vccd vccd ref_gated_n sky130_fd_sc_hd__nand2_1

* CLOCK PATHS
* Gate, mux and drivers of the clock path are transistors of 4 um and up rather than kit cells,
* whose 0.42 um devices would add about 1 degree of I/Q error under mismatch. Each path is
* nand(clock, gate), nand with the reference side, and two inverters, the last one for 100 fF.
xmg1p_i gated_i conv_ip vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2p_i gated_i gate_i vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1n_i gated_i conv_ip gstack_i vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2n_i gstack_i gate_i vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1p_i mux_i gated_i vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2p_i mux_i ref_gated_p vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1n_i mux_i gated_i mstack_i vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2n_i mstack_i ref_gated_p vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp_i pre_i mux_i vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn_i pre_i mux_i vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp_i clk_i pre_i vccd vccd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdn_i clk_i pre_i vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmg1p_q gated_q conv_qp vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2p_q gated_q gate_q vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1n_q gated_q conv_qp gstack_q vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2n_q gstack_q gate_q vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1p_q mux_q gated_q vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2p_q mux_q ref_gated_p vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1n_q mux_q gated_q mstack_q vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2n_q mstack_q ref_gated_p vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp_q pre_q mux_q vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn_q pre_q mux_q vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp_q clk_q pre_q vccd vccd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdn_q clk_q pre_q vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmg1p_ib gated_ib conv_in vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2p_ib gated_ib gate_ib vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1n_ib gated_ib conv_in gstack_ib vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2n_ib gstack_ib gate_ib vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1p_ib mux_ib gated_ib vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2p_ib mux_ib ref_gated_n vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1n_ib mux_ib gated_ib mstack_ib vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2n_ib mstack_ib ref_gated_n vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp_ib pre_ib mux_ib vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn_ib pre_ib mux_ib vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp_ib clk_ib pre_ib vccd vccd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdn_ib clk_ib pre_ib vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmg1p_qb gated_qb conv_qn vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2p_qb gated_qb gate_qb vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg1n_qb gated_qb conv_qn gstack_qb vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmg2n_qb gstack_qb gate_qb vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1p_qb mux_qb gated_qb vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2p_qb mux_qb ref_gated_n vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm1n_qb mux_qb gated_qb mstack_qb vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmm2n_qb mstack_qb ref_gated_n vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp_qb pre_qb mux_qb vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpn_qb pre_qb mux_qb vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp_qb clk_qb pre_qb vccd vccd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmdn_qb clk_qb pre_qb vssd vssd sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* WIRES
cw_conv_ip conv_ip vssd 2f
cw_conv_in conv_in vssd 2f
cw_conv_qp conv_qp vssd 2f
cw_conv_qn conv_qn vssd 2f
cw_amp_ip amp_ip vssa 1f
cw_fb_ip fb_ip vssa 1f
cw_fb_in fb_in vssa 1f
cw_fb_qp fb_qp vssa 1f
cw_fb_qn fb_qn vssa 1f
cw_amp_in amp_in vssa 1f
cw_amp_qp amp_qp vssa 1f
cw_amp_qn amp_qn vssa 1f
cw_logic_i logic_i vssd 4f
cw_logic_q logic_q vssd 2f
cw_logic_ib logic_ib vssd 2f
cw_logic_qb logic_qb vssd 2f
cw_ref_clk ref_clk vssd 4f
cw_ref_b ref_b vssd 3f
cw_gated_i gated_i vssd 1f
cw_gated_q gated_q vssd 1f
cw_gated_ib gated_ib vssd 1f
cw_gated_qb gated_qb vssd 1f
cw_pre_i pre_i vssd 2f
cw_pre_q pre_q vssd 2f
cw_pre_ib pre_ib vssd 2f
cw_pre_qb pre_qb vssd 2f
cw_ref_gated_p ref_gated_p vssd 3f
cw_ref_gated_n ref_gated_n vssd 3f
cw_clk_i clk_i vssd 5f
cw_clk_ib clk_ib vssd 5f
cw_clk_q clk_q vssd 5f
cw_clk_qb clk_qb vssd 5f

.ends bsc_outbuf
