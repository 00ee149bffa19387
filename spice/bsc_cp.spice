.subckt bsc_cp vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl

* PHASE DRIVERS
* Three inverters a phase, tapered to each load, so the PMOS switch gate comes from up and the NMOS
* switch gate from dnb. The input stages are equal, so the detector sees the same load on every phase.
xmup1n up_a up vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmup1p up_a up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmup2n up_b up_a vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper
xmup2p up_b up_a vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ taper
xmup3n upb_i up_b vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ taper
xmup3p upb_i up_b vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ drives 1.3 pF of PMOS switch gates
xmupb1n upb_a upb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmupb1p upb_a upb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmupb2n upb_b upb_a vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ taper
xmupb2p upb_b upb_a vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ taper
xmupb3n up_i upb_b vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ taper
xmupb3p up_i upb_b vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ drives 0.6 pF of PMOS dummy and hold gates
xmdn1n dn_a dn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmdn1p dn_a dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmdn2n dn_b dn_a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper
xmdn2p dn_b dn_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper
xmdn3n dnb_i dn_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper
xmdn3p dnb_i dn_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives 0.15 pF of NMOS dummy and hold gates
xmdnb1n dnb_a dnb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmdnb1p dnb_a dnb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmdnb2n dnb_b dnb_a vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ taper
xmdnb2p dnb_b dnb_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper
xmdnb3n dn_i dnb_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ taper
xmdnb3p dn_i dnb_b vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ drives 0.1 pF of NMOS switch gates

* CODE GATES
* code_n is code AND en for the NMOS code switch, code_pb its complement for the PMOS one.
xmgn0a code_pb0 code0 gate_x0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn0b gate_x0 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp0a code_pb0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp0b code_pb0 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi0n code_n0 code_pb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi0p code_n0 code_pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmgn1a code_pb1 code1 gate_x1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn1b gate_x1 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp1a code_pb1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp1b code_pb1 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi1n code_n1 code_pb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi1p code_n1 code_pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmgn2a code_pb2 code2 gate_x2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn2b gate_x2 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp2a code_pb2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp2b code_pb2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi2n code_n2 code_pb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi2p code_n2 code_pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmgn3a code_pb3 code3 gate_x3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn3b gate_x3 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp3a code_pb3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp3b code_pb3 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi3n code_n3 code_pb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi3p code_n3 code_pb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmgn4a code_pb4 code4 gate_x4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn4b gate_x4 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp4a code_pb4 code4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp4b code_pb4 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi4n code_n4 code_pb4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi4p code_n4 code_pb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmgn5a code_pb5 code5 gate_x5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgn5b gate_x5 en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp5a code_pb5 code5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgp5b code_pb5 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi5n code_n5 code_pb5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmgi5p code_n5 code_pb5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static

* UNIT CELLS
* Every unit is rail, code switch, phase switch, current source, cascode, vctrl. While its phase is low the
* source node is parked by the hold switch past cut-off, so the source transistor turns off at once
* instead of draining its source node through the cascode after the pulse.
* SEGMENT 0, 1 UNIT
xmpcode0 up_r0 code_pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ code switch, static, wide for a small drop
xmpsw0 up_s0 upb_i up_r0 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ up switch in the source, low threshold and wide so it turns on as fast as the NMOS one
xmpdummy0 up_s0 up_i up_s0 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ half of the switch, cancels its channel charge
xmphold0 up_s0 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parks the source while up is low
xmpsource0 up_d0 vbp_main up_s0 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 uA unit, L=1 for matching and a small channel charge
xmpcasc0 vctrl vbpc_unit up_d0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, keeps the switch node off vctrl
xmncasc0 vctrl vbnc_unit dn_d0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, keeps the switch node off vctrl
xmnsink0 dn_d0 vbn_main dn_s0 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 uA unit, L=1 for matching and a small channel charge
xmnhold0 dn_s0 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parks the source while dn is low
xmndummy0 dn_s0 dnb_i dn_s0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half of the switch, cancels its channel charge
xmnsw0 dn_s0 dn_i dn_r0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ dn switch in the source, minimum length for speed
xmncode0 dn_r0 code_n0 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ code switch, static, wide for a small drop

* SEGMENT 1, 2 UNITS
xmpcode1 up_r1 code_pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ as segment 0
xmpsw1 up_s1 upb_i up_r1 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2   $ as segment 0
xmpdummy1 up_s1 up_i up_s1 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=2 m=2   $ as segment 0
xmphold1 up_s1 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2   $ as segment 0
xmpsource1 up_d1 vbp_main up_s1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2   $ as segment 0
xmpcasc1 vctrl vbpc_unit up_d1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ as segment 0
xmncasc1 vctrl vbnc_unit dn_d1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ as segment 0
xmnsink1 dn_d1 vbn_main dn_s1 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ as segment 0
xmnhold1 dn_s1 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2   $ as segment 0
xmndummy1 dn_s1 dnb_i dn_s1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2   $ as segment 0
xmnsw1 dn_s1 dn_i dn_r1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2   $ as segment 0
xmncode1 dn_r1 code_n1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ as segment 0

* SEGMENT 2, 4 UNITS
xmpcode2 up_r2 code_pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as segment 0
xmpsw2 up_s2 upb_i up_r2 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ as segment 0
xmpdummy2 up_s2 up_i up_s2 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=4 m=4   $ as segment 0
xmphold2 up_s2 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4   $ as segment 0
xmpsource2 up_d2 vbp_main up_s2 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4   $ as segment 0
xmpcasc2 vctrl vbpc_unit up_d2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as segment 0
xmncasc2 vctrl vbnc_unit dn_d2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ as segment 0
xmnsink2 dn_d2 vbn_main dn_s2 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as segment 0
xmnhold2 dn_s2 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4   $ as segment 0
xmndummy2 dn_s2 dnb_i dn_s2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4   $ as segment 0
xmnsw2 dn_s2 dn_i dn_r2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ as segment 0
xmncode2 dn_r2 code_n2 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ as segment 0

* SEGMENT 3, 8 UNITS
xmpcode3 up_r3 code_pb3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ as segment 0
xmpsw3 up_s3 upb_i up_r3 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=8 m=8   $ as segment 0
xmpdummy3 up_s3 up_i up_s3 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ as segment 0
xmphold3 up_s3 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ as segment 0
xmpsource3 up_d3 vbp_main up_s3 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8   $ as segment 0
xmpcasc3 vctrl vbpc_unit up_d3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ as segment 0
xmncasc3 vctrl vbnc_unit dn_d3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8   $ as segment 0
xmnsink3 dn_d3 vbn_main dn_s3 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ as segment 0
xmnhold3 dn_s3 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ as segment 0
xmndummy3 dn_s3 dnb_i dn_s3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ as segment 0
xmnsw3 dn_s3 dn_i dn_r3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8   $ as segment 0
xmncode3 dn_r3 code_n3 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8   $ as segment 0

* SEGMENT 4, 16 UNITS
xmpcode4 up_r4 code_pb4 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ as segment 0
xmpsw4 up_s4 upb_i up_r4 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16   $ as segment 0
xmpdummy4 up_s4 up_i up_s4 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=16 m=16   $ as segment 0
xmphold4 up_s4 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16   $ as segment 0
xmpsource4 up_d4 vbp_main up_s4 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=16 m=16   $ as segment 0
xmpcasc4 vctrl vbpc_unit up_d4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ as segment 0
xmncasc4 vctrl vbnc_unit dn_d4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ as segment 0
xmnsink4 dn_d4 vbn_main dn_s4 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ as segment 0
xmnhold4 dn_s4 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16   $ as segment 0
xmndummy4 dn_s4 dnb_i dn_s4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16   $ as segment 0
xmnsw4 dn_s4 dn_i dn_r4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16   $ as segment 0
xmncode4 dn_r4 code_n4 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ as segment 0

* SEGMENT 5, 32 UNITS
xmpcode5 up_r5 code_pb5 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32   $ as segment 0
xmpsw5 up_s5 upb_i up_r5 vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=32 m=32   $ as segment 0
xmpdummy5 up_s5 up_i up_s5 vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=32 m=32   $ as segment 0
xmphold5 up_s5 up_i hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32   $ as segment 0
xmpsource5 up_d5 vbp_main up_s5 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=32 m=32   $ as segment 0
xmpcasc5 vctrl vbpc_unit up_d5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32   $ as segment 0
xmncasc5 vctrl vbnc_unit dn_d5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32   $ as segment 0
xmnsink5 dn_d5 vbn_main dn_s5 vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32   $ as segment 0
xmnhold5 dn_s5 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32   $ as segment 0
xmndummy5 dn_s5 dnb_i dn_s5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32   $ as segment 0
xmnsw5 dn_s5 dn_i dn_r5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=32 m=32   $ as segment 0
xmncode5 dn_r5 code_n5 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32   $ as segment 0

* CURRENT REFERENCE
* ib_cp sinks in four units with their switches held on, so every mirror leg sees the unit's own stack.
xmnrefcasc ib_cp vbnc ref_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit
xmnrefsink ref_d ib_cp ref_s vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit
xmnrefsw ref_s vdda ref_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ same stack as a unit
xmnrefcode ref_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit

* PMOS REFERENCE
* Four NMOS units copy ib_cp into a PMOS diode of four units, whose gate vbp sets every PMOS unit.
xmnppullcasc vbp vbnc ppull_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit
xmnppullsink ppull_d ib_cp ppull_s vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit
xmnppullsw ppull_s vdda ppull_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ same stack as a unit
xmnppullcode ppull_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit
xmprefcode pref_r vssa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit
xmprefsw pref_s vssa pref_r vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4   $ same stack as a unit
xmprefsource pref_d vbp pref_s vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4   $ same stack as a unit
xmprefcasc vbp vbpc pref_d vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit

* REPLICA
* The amplifier sources the current of the master diode so that the replica node rep sits at vctrl,
* which sets the NMOS units equal to the PMOS units at that output voltage.
xmnmastercasc vbn_rep vbnc master_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ same stack as a unit
xmnmastersink master_d vbn_rep master_s vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ same stack as a unit
xmnmastersw master_s vdda master_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2   $ same stack as a unit
xmnmastercode master_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ same stack as a unit
xmnrepcasc rep vbnc rep_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ same stack as a unit
xmnrepsink rep_d vbn_rep rep_s vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ same stack as a unit
xmnrepsw rep_s vdda rep_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2   $ same stack as a unit
xmnrepcode rep_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ same stack as a unit
xmprepcode prep_r vssa vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ same stack as a unit
xmprepsw prep_s vssa prep_r vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2   $ same stack as a unit
xmprepsource prep_d vbp prep_s vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2   $ same stack as a unit
xmprepcasc rep vbpc prep_d vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ same stack as a unit
xamp vdda vssa rep vctrl vbn_rep ib_amp bsc_cp_amp
xccomp rep vssa sky130_fd_pr__cap_mim_m3_1 w=31 l=31   $ 2 pF dominant pole of the replica loop

* CASCODE BIAS
xmbpc_pull vbpc ib_cp bpc_s vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one unit from ib_cp
xmbpc_sw bpc_s vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the unit switch drop
xmbpc_diode vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, sets vbpc about 0.3 V below the unit source gate swing
xmbnc_push vbnc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of the vbpc diode current
xmbnc_diode vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, leaves about 0.3 V on the unit sink
xcbnc vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ decouples the cascode bias
xcbpc vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ decouples the cascode bias

* ENABLE
* en=0 opens the code switches and also shuts the unit cascodes, because a parked source still
* leaks a few nA through its cascode.
xmenb_n en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmenb_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ minimum, static
xmbnc_pass_n vbnc en vbnc_unit vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmbnc_pass_p vbnc en_b vbnc_unit vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmbnc_off vbnc_unit en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmbpc_pass_n vbpc en vbpc_unit vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmbpc_pass_p vbpc en_b vbpc_unit vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xmbpc_off vbpc_unit en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, static
xcbnc_unit vbnc_unit vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the cascode gates against the unit kicks
xcbpc_unit vdda vbpc_unit sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the cascode gates against the unit kicks
xmcbnc_unit vssa vbnc_unit vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4   $ MOS capacitor, about 3 pF
xmcbpc_unit vdda vbpc_unit vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4   $ MOS capacitor, about 3 pF

* PARKING VOLTAGES
* hold_n sits below the lowest vctrl and hold_p above the highest, so a parked unit cannot leak into vctrl.
* The parked sources dump up to 0.3 pC a cycle into the taps at code 63, so the divider runs at 75 uA
* and each tap carries MOS capacitance. hold_p sits low enough that a parked PMOS source stays off at 105 C.
xrhold1 vdda hold_p vssa sky130_fd_pr__res_high_po w=0.35 l=6.4   $ 7 kOhm
xrhold2 hold_p hold_n vssa sky130_fd_pr__res_high_po w=0.35 l=11   $ 12 kOhm
xrhold3 hold_n vssa vssa sky130_fd_pr__res_high_po w=0.35 l=5   $ 5.5 kOhm
xmchold_n vdda hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8   $ MOS capacitor, about 7 pF, inverted at the tap voltage
xmchold_p vssa hold_p vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8   $ MOS capacitor, about 7 pF, inverted at the tap voltage

* GATE LINES
* The unit gates hang off the mirror nodes through 50 kOhm, which keeps the switching kicks of the unit
* sources out of the replica loop.
xrgate_n vbn_rep vbn_main vssa sky130_fd_pr__res_high_po w=0.35 l=45   $ 50 kOhm
xrgate_p vbp vbp_main vssa sky130_fd_pr__res_high_po w=0.35 l=45   $ 50 kOhm
* Turning on 63 sources pulls each gate line by their channel charge, so the lines carry about 25 pF.
* The split between the NMOS and PMOS lines sets the charge balance at code 63.
xcgate_n vbn_main vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.3 pF
xcgate_p vdda vbp_main sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.3 pF
xmcgate_n vssa vbn_main vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=36 m=36   $ low threshold, inverted at 0.68 V
xmcgate_p vdda vbp_main vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=28 m=28   $ MOS capacitor, inverted at 0.68 V

* WIRES
cw_vctrl vctrl vssa 5f
cw_up_i up_i vssa 10f
cw_upb_i upb_i vssa 10f
cw_dn_i dn_i vssa 10f
cw_dnb_i dnb_i vssa 10f
cw_vbn_main vbn_main vssa 5f
cw_vbp_main vbp_main vssa 5f
cw_rep rep vssa 2f
cw_vbnc_unit vbnc_unit vssa 3f
cw_vbpc_unit vbpc_unit vssa 3f
cw_hold_n hold_n vssa 5f
cw_hold_p hold_p vssa 5f
.ends
