.subckt bsc_outbuf vdda vssa vccd vssd ip in qp qn ib ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb

* BIAS
* The self-biased converters need no bias current. The diode still sinks ib so that the bias
* block sees the load that the other blocks give it.
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ib ib vssa 2f

* TRIP POINT REPLICA
* A shorted copy of the first converter inverter biases all four converter inputs. A feedback
* resistor around each inverter would hold its input at the output's mean instead, which moves
* the duty cycle by the trip point's distance from mid-supply.
xmrp trip trip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn trip trip foot_r vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrf foot_r pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_trip trip vssa 3f

* CML TO CMOS CONVERTERS
* Each CML line is AC-coupled into an inverter biased at the replica's trip point. 72 fF and
* 280 kohm make a 25 ns time constant against the 1.7 ns half period. Low-threshold devices keep
* the inverter near 50 uA at its trip point, where regular ones sit near threshold and their
* mismatch moves the edges by several ps. The second stage is a nand with pd_b that holds the
* converter output high in power-down, where the first stage floats.
xcc_ip ip ac_ip sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrb_ip trip ac_ip vssa sky130_fd_pr__res_high_po w=0.35 l=300
xmap_ip amp_ip ac_ip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xman_ip amp_ip ac_ip foot_ip vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaf_ip foot_ip pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_ip conv_ip amp_ip vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsh_ip conv_ip pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_ip conv_ip amp_ip stack_ip vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_ip stack_ip pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_in in ac_in sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrb_in trip ac_in vssa sky130_fd_pr__res_high_po w=0.35 l=300
xmap_in amp_in ac_in vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xman_in amp_in ac_in foot_in vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaf_in foot_in pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_in conv_in amp_in vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsh_in conv_in pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_in conv_in amp_in stack_in vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_in stack_in pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_qp qp ac_qp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrb_qp trip ac_qp vssa sky130_fd_pr__res_high_po w=0.35 l=300
xmap_qp amp_qp ac_qp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xman_qp amp_qp ac_qp foot_qp vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaf_qp foot_qp pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_qp conv_qp amp_qp vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsh_qp conv_qp pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_qp conv_qp amp_qp stack_qp vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_qp stack_qp pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcc_qn qn ac_qn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrb_qn trip ac_qn vssa sky130_fd_pr__res_high_po w=0.35 l=300
xmap_qn amp_qn ac_qn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xman_qn amp_qn ac_qn foot_qn vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaf_qn foot_qn pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp_qn conv_qn amp_qn vccd vccd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsh_qn conv_qn pd_b vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn_qn conv_qn amp_qn stack_qn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmss_qn stack_qn pd_b vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK SPLIT
* Each converter output drives one inverter for the data path and one for the flip-flops, so that
* the four data paths carry the same load whatever the flip-flops hang on their clocks.
xinvd_i conv_in vssd vssd vccd vccd data_i sky130_fd_sc_hd__clkinv_1
xinvd_ib conv_ip vssd vssd vccd vccd data_ib sky130_fd_sc_hd__clkinv_1
xinvd_q conv_qn vssd vssd vccd vccd data_q sky130_fd_sc_hd__clkinv_1
xinvd_qb conv_qp vssd vssd vccd vccd data_qb sky130_fd_sc_hd__clkinv_1
xinvl_i conv_in vssd vssd vccd vccd logic_i sky130_fd_sc_hd__clkinv_1
xinvl_ib conv_ip vssd vssd vccd vccd logic_ib sky130_fd_sc_hd__clkinv_1
xinvl_q conv_qn vssd vssd vccd vccd logic_q sky130_fd_sc_hd__clkinv_1
xinvl_qb conv_qp vssd vssd vccd vccd logic_qb sky130_fd_sc_hd__clkinv_1

* CONTROL INPUTS
xinvpd analog_pd vssd vssd vccd vccd pd_b sky130_fd_sc_hd__inv_1
xinvref ref_clk vssd vssd vccd vccd ref_b sky130_fd_sc_hd__clkinv_1

* LOCK GATE AND PLL SIDE OF THE MUX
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

* OUTPUT MUX AND DRIVERS
* The mux is two levels of nand2 rather than one complex gate, because a stacked gate skews the duty
* cycle by several percent and the two nand levels cancel each other's skew.
xand_i data_i gate_i vssd vssd vccd vccd pll_gated_i sky130_fd_sc_hd__nand2_1
xand_q data_q gate_q vssd vssd vccd vccd pll_gated_q sky130_fd_sc_hd__nand2_1
xand_ib data_ib gate_ib vssd vssd vccd vccd pll_gated_ib sky130_fd_sc_hd__nand2_1
xand_qb data_qb gate_qb vssd vssd vccd vccd pll_gated_qb sky130_fd_sc_hd__nand2_1
xmux_i pll_gated_i ref_gated_p vssd vssd vccd vccd mux_i sky130_fd_sc_hd__nand2_1
xmux_q pll_gated_q ref_gated_p vssd vssd vccd vccd mux_q sky130_fd_sc_hd__nand2_1
xmux_ib pll_gated_ib ref_gated_n vssd vssd vccd vccd mux_ib sky130_fd_sc_hd__nand2_1
xmux_qb pll_gated_qb ref_gated_n vssd vssd vccd vccd mux_qb sky130_fd_sc_hd__nand2_1
xpre_i mux_i vssd vssd vccd vccd pre_i sky130_fd_sc_hd__clkinv_2
xpre_q mux_q vssd vssd vccd vccd pre_q sky130_fd_sc_hd__clkinv_2
xpre_ib mux_ib vssd vssd vccd vccd pre_ib sky130_fd_sc_hd__clkinv_2
xpre_qb mux_qb vssd vssd vccd vccd pre_qb sky130_fd_sc_hd__clkinv_2
* 100 fF at 600 MHz
xdrv_i pre_i vssd vssd vccd vccd clk_i sky130_fd_sc_hd__clkinv_8
xdrv_q pre_q vssd vssd vccd vccd clk_q sky130_fd_sc_hd__clkinv_8
xdrv_ib pre_ib vssd vssd vccd vccd clk_ib sky130_fd_sc_hd__clkinv_8
xdrv_qb pre_qb vssd vssd vccd vccd clk_qb sky130_fd_sc_hd__clkinv_8

* WIRES
cw_conv_ip conv_ip vssd 2f
cw_conv_in conv_in vssd 2f
cw_conv_qp conv_qp vssd 2f
cw_conv_qn conv_qn vssd 2f
cw_amp_ip amp_ip vssa 1f
cw_amp_in amp_in vssa 1f
cw_amp_qp amp_qp vssa 1f
cw_amp_qn amp_qn vssa 1f
cw_logic_i logic_i vssd 4f
cw_logic_q logic_q vssd 2f
cw_logic_ib logic_ib vssd 2f
cw_logic_qb logic_qb vssd 2f
cw_ref_clk ref_clk vssd 4f
cw_ref_b ref_b vssd 3f
cw_clk_i clk_i vssd 5f
cw_clk_ib clk_ib vssd 5f
cw_clk_q clk_q vssd 5f
cw_clk_qb clk_qb vssd 5f

.ends bsc_outbuf
