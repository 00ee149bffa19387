.subckt bsc_pfd vccd vssd ref fb up upb dn dnb far_up far_dn

* DETECTOR FLOPS
xflop_up ref vccd reset_b vssd vssd vccd vccd q_up sky130_fd_sc_hd__dfrtp_1
xflop_dn fb vccd reset_b vssd vssd vccd vccd q_dn sky130_fd_sc_hd__dfrtp_1

* RESET PATH
* The delay cell stretches the reset to about 400 ps, so that both pump switches turn fully on at lock
* and the detector has no dead zone.
xreset_nand q_up q_dn vssd vssd vccd vccd reset_early sky130_fd_sc_hd__nand2_1
xreset_delay reset_early vssd vssd vccd vccd reset_b sky130_fd_sc_hd__dlygate4sd2_1

* UP DRIVERS
* up leaves through two inverters and upb through one inverter and an always-on transmission gate.
* The upb inverter is skewed (weak n, strong p) so that both crossings of up and upb meet within 10 ps at all corners.
xmup_n1 up_mid q_up vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmup_p1 up_mid q_up vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup_n2 up up_mid vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 fF switch load in 120 ps
xmup_p2 up up_mid vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmupb_n1 upb_mid q_up vssd vssd sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xmupb_p1 upb_mid q_up vccd vccd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmupb_n2 upb_mid vccd upb vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmupb_p2 upb_mid vssd upb vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DOWN DRIVERS
xmdn_n1 dn_mid q_dn vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdn_p1 dn_mid q_dn vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_n2 dn dn_mid vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_p2 dn dn_mid vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdnb_n1 dnb_mid q_dn vssd vssd sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xmdnb_p1 dnb_mid q_dn vccd vccd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xmdnb_n2 dnb_mid vccd dnb vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdnb_p2 dnb_mid vssd dnb vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAR FLAG DELAYS
* About 2.4 ns, which is the 1.5 ns threshold plus clock-to-q and the reset pulse, so that a flag
* is set when the feedback misses the reference by more than about 1.5 ns.
xdelay_ref1 ref vssd vssd vccd vccd ref_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_ref2 ref_delay1 vssd vssd vccd vccd ref_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_ref3 ref_delay2 vssd vssd vccd vccd ref_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_ref4 ref_delay3 vssd vssd vccd vccd ref_delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_ref5 ref_delay4 vssd vssd vccd vccd ref_delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_ref6 ref_delay5 vssd vssd vccd vccd ref_late sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_fb1 fb vssd vssd vccd vccd fb_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_fb2 fb_delay1 vssd vssd vccd vccd fb_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_fb3 fb_delay2 vssd vssd vccd vccd fb_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xdelay_fb4 fb_delay3 vssd vssd vccd vccd fb_delay4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_fb5 fb_delay4 vssd vssd vccd vccd fb_delay5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdelay_fb6 fb_delay5 vssd vssd vccd vccd fb_late sky130_fd_sc_hd__clkdlybuf4s50_1

* FAR FLAG SAMPLERS
xfar_up ref_late q_up vssd vssd vccd vccd far_up sky130_fd_sc_hd__dfxtp_1
xfar_dn fb_late q_dn vssd vssd vccd vccd far_dn sky130_fd_sc_hd__dfxtp_1

* WIRE LOADS
cw_q_up q_up vssd 2f
cw_q_dn q_dn vssd 2f
cw_reset_b reset_b vssd 2f
cw_up up vssd 2f
cw_upb upb vssd 2f
cw_dn dn vssd 2f
cw_dnb dnb vssd 2f
cw_ref_late ref_late vssd 1f
cw_fb_late fb_late vssd 1f

.ends bsc_pfd
