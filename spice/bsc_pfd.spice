.subckt bsc_pfd vccd vssd ref fb up upb dn dnb far_up far_dn

* UP DETECTOR
* A dynamic edge-triggered stage stands in for a flop. prime_up charges while ref is low, ref rising
* then pulls set_up low, and reset discharges prime_up, which releases set_up until the next rising edge.
* The devices that time the edges of up are long and wide, because threshold mismatch of minimum
* devices gave tens of ps of skew between up and dn. The first driver inverter keeps the minimum length,
* which let up and upb cross closer together over corners than a 0.3 um inverter did.
* A weak pull-up gives set_up a single operating point, idle, with ref low. Without it set_up floated
* there and the operating point came up with up or dn high in some runs.
xmup_pre1 prime_mid_up ref vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ charges 10 ns before the edge, so small
xmup_pre2 prime_up reset prime_mid_up vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup_clear prime_up reset vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup_release set_up prime_up vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wins quickly over set2 while prime_up falls
xmup_set1 set_up ref set_mid_up vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup_set2 set_mid_up prime_up vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup_hold1 hold_mid_up vssd vccd vccd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.2 to 0.4 uA with hold2
xmup_hold2 set_up vssd hold_mid_up vccd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup_qn q_up set_up vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup_qp q_up set_up vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DOWN DETECTOR
xmdn_pre1 prime_mid_dn fb vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_pre2 prime_dn reset prime_mid_dn vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn_clear prime_dn reset vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn_release set_dn prime_dn vccd vccd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdn_set1 set_dn fb set_mid_dn vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn_set2 set_mid_dn prime_dn vssd vssd sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn_hold1 hold_mid_dn vssd vccd vccd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn_hold2 set_dn vssd hold_mid_dn vccd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn_qn q_dn set_dn vssd vssd sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn_qp q_dn set_dn vccd vccd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RESET PATH
* Both sides clear from the one reset node, so its timing adds nothing to the skew. The overlap is set by
* the loop through the and gate and the clear and release devices.
xreset_and q_up q_dn vssd vssd vccd vccd reset sky130_fd_sc_hd__and2_2

* OUTPUT DRIVERS
xdrive_up vccd vssd q_up up upb bsc_pfd_drive
xdrive_dn vccd vssd q_dn dn dnb bsc_pfd_drive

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
cw_set_up set_up vssd 1f
cw_set_dn set_dn vssd 1f
cw_prime_up prime_up vssd 1f
cw_prime_dn prime_dn vssd 1f
cw_reset reset vssd 3f
cw_up up vssd 2f
cw_upb upb vssd 2f
cw_dn dn vssd 2f
cw_dnb dnb vssd 2f
cw_ref_late ref_late vssd 1f
cw_fb_late fb_late vssd 1f

.ends bsc_pfd

* The output stage of each phase has a subcircuit of its own, so that the pump's testbench can drive the
* pump from the same devices.
.subckt bsc_pfd_drive vccd vssd q out outb

* out leaves through two inverters and outb through one inverter and an always-on transmission gate.
* The outb inverter is skewed (weak n, strong p) to bring the crossings of out and outb together.
xmout_n1 out_mid q vssd vssd sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmout_p1 out_mid q vccd vccd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmout_n2 out out_mid vssd vssd sky130_fd_pr__nfet_01v8 w=2.3 l=0.3 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ 20 fF switch load in 120 ps at tt
xmout_p2 out out_mid vccd vccd sky130_fd_pr__pfet_01v8 w=4.6 l=0.3 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmoutb_n1 outb_mid q vssd vssd sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xmoutb_p1 outb_mid q vccd vccd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmoutb_n2 outb_mid vccd outb vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoutb_p2 outb_mid vssd outb vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bsc_pfd_drive
