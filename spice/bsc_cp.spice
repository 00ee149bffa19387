.subckt bsc_cp vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl

* PHASE DRIVERS
* Three inverters a phase, so the PMOS switch gate comes from up and the NMOS switch gate from dnb. All
* four chains have the same taper and the NMOS gates carry MOS capacitors up to the PMOS load, so the
* four phases switch together at every corner, except the NMOS that lifts up_i. It is weak, so the up
* holds and dummies release only after the up switches have closed. With the full taper an idle unit's
* source floated for some 50 ps at each up edge, and the dummies' charge lifted it far enough to turn
* the parked source on. The detector sees the same input stage on every phase.
xmup1n up_a up vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmup1p up_a up vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmup2n up_b up_a vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ taper
xmup2p up_b up_a vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ taper
xmup3n upb_i up_b vssa vssa sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmup3p upb_i up_b vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ drives the 63 up switch gates, about 3.7 pF
xmupb1n upb_a upb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmupb1p upb_a upb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmupb2n upb_b upb_a vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ weak, so up_i rises after upb_i falls and an idle unit's source is not left floating
xmupb2p upb_b upb_a vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   $ taper
xmupb3n up_i upb_b vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmupb3p up_i upb_b vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ drives the dummy and hold gates, about 2.4 pF
xmdn1n dn_a dn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmdn1p dn_a dn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmdn2n dn_b dn_a vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ taper
xmdn2p dn_b dn_a vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ taper
xmdn3n dnb_i dn_b vssa vssa sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmdn3p dnb_i dn_b vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ drives the NMOS dummy, hold and load gates
xmdnb1n dnb_a dnb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ input stage, light load on the detector
xmdnb1p dnb_a dnb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ input stage, light load on the detector
xmdnb2n dnb_b dnb_a vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ taper
xmdnb2p dnb_b dnb_a vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ taper
xmdnb3n dn_i dnb_b vssa vssa sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmdnb3p dn_i dnb_b vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.58 ps=480.58   $ drives the NMOS switch and load gates

* NMOS GATE LOADS
xmload_dn vssa dn_i vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 mult=36 m=36   $ MOS capacitor, brings dn_i to the load of upb_i
xmload_dnb vssa dnb_i vssa vssa sky130_fd_pr__nfet_01v8 w=3.5 l=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 mult=36 m=36   $ MOS capacitor, brings dnb_i to the load of upb_i

* CODE GATES
* code_n is code AND en for the NMOS code switch, code_pb its complement for the PMOS one. The NAND of
* each segment is scaled to its code switches, so they close within a few ns of pump_en.
xmgn0a code_pb0 code0 gate_x0 vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmgn0b gate_x0 en vssa vssa sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmgp0a code_pb0 code0 vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmgp0b code_pb0 en vdda vdda sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmgi0n code_n0 code_pb0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi0p code_n0 code_pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn1a code_pb1 code1 gate_x1 vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmgn1b gate_x1 en vssa vssa sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmgp1a code_pb1 code1 vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmgp1b code_pb1 en vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmgi1n code_n1 code_pb1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi1p code_n1 code_pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn2a code_pb2 code2 gate_x2 vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgn2b gate_x2 en vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgp2a code_pb2 code2 vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmgp2b code_pb2 en vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xmgi2n code_n2 code_pb2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi2p code_n2 code_pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn3a code_pb3 code3 gate_x3 vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmgn3b gate_x3 en vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmgp3a code_pb3 code3 vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98
xmgp3b code_pb3 en vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 ad=3.248 as=3.248 pd=22.98 ps=22.98
xmgi3n code_n3 code_pb3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi3p code_n3 code_pb3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn4a code_pb4 code4 gate_x4 vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmgn4b gate_x4 en vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmgp4a code_pb4 code4 vdda vdda sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmgp4b code_pb4 en vdda vdda sky130_fd_pr__pfet_01v8 w=22.4 l=0.15 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmgi4n code_n4 code_pb4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi4p code_n4 code_pb4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn5a code_pb5 code5 gate_x5 vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgn5b gate_x5 en vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmgp5a code_pb5 code5 vdda vdda sky130_fd_pr__pfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18
xmgp5b code_pb5 en vdda vdda sky130_fd_pr__pfet_01v8 w=44.8 l=0.15 ad=12.992 as=12.992 pd=90.18 ps=90.18
xmgi5n code_n5 code_pb5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgi5p code_n5 code_pb5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* UNIT CELLS
* Every unit is rail, code switch, phase switch, current source, cascode, vctrl. While its phase is low the
* source node is parked by the hold switch past cut-off, so the source transistor turns off at once
* instead of draining its source node through the cascode after the pulse.
* SEGMENT 0, 1 UNIT
xmpcode0 up_r0 code_pb0 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58   $ code switch, static, wide so that the source node charges within tens of ps
xmpsw0 up_s0 upb_i up_r0 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ up switch in the source, low threshold and wide for a fast source edge
xmpdummy0 up_s0 up_i up_s0 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ half of the switch, cancels its channel charge
xmphold0 up_s0 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ parks the source while up is low, low threshold so that it parks fast at 1.71 V
xmpsource0 up_d0 vbp_main up_s0 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ 2.5 uA unit, 7.8 um2 for matching
xmpcasc0 vctrl vbpc up_d0 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ cascode, keeps the switch node off vctrl
xmncasc0 vctrl vbnc dn_d0 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode, keeps the switch node off vctrl
xmnsink0 dn_d0 vbn_main dn_s0 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ 2.5 uA unit, 3.9 um2 for matching
xmnhold0 dn_s0 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ parks the source while dn is low
xmndummy0 dn_s0 dnb_i dn_s0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ half of the switch, cancels its channel charge
xmnsw0 dn_s0 dn_i dn_r0 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ dn switch in the source, minimum length for speed
xmncode0 dn_r0 code_n0 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ code switch, static
xmpclamp0 up_r0 code_n0 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds an idle segment at the parking level
xmnclamp0 dn_r0 code_pb0 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds an idle segment at the parking level

* SEGMENT 1, 2 UNITS
xmpcode1 up_r1 code_pb1 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=2 m=2   $ as segment 0
xmpsw1 up_s1 upb_i up_r1 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2   $ as segment 0
xmpdummy1 up_s1 up_i up_s1 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2   $ as segment 0
xmphold1 up_s1 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2   $ as segment 0
xmpsource1 up_d1 vbp_main up_s1 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=2 m=2   $ as segment 0
xmpcasc1 vctrl vbpc up_d1 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ as segment 0
xmncasc1 vctrl vbnc dn_d1 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ as segment 0
xmnsink1 dn_d1 vbn_main dn_s1 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=2 m=2   $ as segment 0
xmnhold1 dn_s1 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2   $ as segment 0
xmndummy1 dn_s1 dnb_i dn_s1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2   $ as segment 0
xmnsw1 dn_s1 dn_i dn_r1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2   $ as segment 0
xmncode1 dn_r1 code_n1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ as segment 0
xmpclamp1 up_r1 code_n1 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0
xmnclamp1 dn_r1 code_pb1 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0

* SEGMENT 2, 4 UNITS
xmpcode2 up_r2 code_pb2 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=4 m=4   $ as segment 0
xmpsw2 up_s2 upb_i up_r2 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4   $ as segment 0
xmpdummy2 up_s2 up_i up_s2 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4   $ as segment 0
xmphold2 up_s2 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4   $ as segment 0
xmpsource2 up_d2 vbp_main up_s2 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=4 m=4   $ as segment 0
xmpcasc2 vctrl vbpc up_d2 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as segment 0
xmncasc2 vctrl vbnc dn_d2 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ as segment 0
xmnsink2 dn_d2 vbn_main dn_s2 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=4 m=4   $ as segment 0
xmnhold2 dn_s2 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4   $ as segment 0
xmndummy2 dn_s2 dnb_i dn_s2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4   $ as segment 0
xmnsw2 dn_s2 dn_i dn_r2 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ as segment 0
xmncode2 dn_r2 code_n2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ as segment 0
xmpclamp2 up_r2 code_n2 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0
xmnclamp2 dn_r2 code_pb2 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0

* SEGMENT 3, 8 UNITS
xmpcode3 up_r3 code_pb3 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=8 m=8   $ as segment 0
xmpsw3 up_s3 upb_i up_r3 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=8 m=8   $ as segment 0
xmpdummy3 up_s3 up_i up_s3 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8   $ as segment 0
xmphold3 up_s3 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=8 m=8   $ as segment 0
xmpsource3 up_d3 vbp_main up_s3 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=8 m=8   $ as segment 0
xmpcasc3 vctrl vbpc up_d3 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ as segment 0
xmncasc3 vctrl vbnc dn_d3 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8   $ as segment 0
xmnsink3 dn_d3 vbn_main dn_s3 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=8 m=8   $ as segment 0
xmnhold3 dn_s3 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ as segment 0
xmndummy3 dn_s3 dnb_i dn_s3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ as segment 0
xmnsw3 dn_s3 dn_i dn_r3 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8   $ as segment 0
xmncode3 dn_r3 code_n3 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8   $ as segment 0
xmpclamp3 up_r3 code_n3 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0
xmnclamp3 dn_r3 code_pb3 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0

* SEGMENT 4, 16 UNITS
xmpcode4 up_r4 code_pb4 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=16 m=16   $ as segment 0
xmpsw4 up_s4 upb_i up_r4 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16   $ as segment 0
xmpdummy4 up_s4 up_i up_s4 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=16 m=16   $ as segment 0
xmphold4 up_s4 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=16 m=16   $ as segment 0
xmpsource4 up_d4 vbp_main up_s4 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=16 m=16   $ as segment 0
xmpcasc4 vctrl vbpc up_d4 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ as segment 0
xmncasc4 vctrl vbnc dn_d4 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ as segment 0
xmnsink4 dn_d4 vbn_main dn_s4 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=16 m=16   $ as segment 0
xmnhold4 dn_s4 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16   $ as segment 0
xmndummy4 dn_s4 dnb_i dn_s4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16   $ as segment 0
xmnsw4 dn_s4 dn_i dn_r4 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16   $ as segment 0
xmncode4 dn_r4 code_n4 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ as segment 0
xmpclamp4 up_r4 code_n4 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0
xmnclamp4 dn_r4 code_pb4 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0

* SEGMENT 5, 32 UNITS
xmpcode5 up_r5 code_pb5 vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=32 m=32   $ as segment 0
xmpsw5 up_s5 upb_i up_r5 vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=32 m=32   $ as segment 0
xmpdummy5 up_s5 up_i up_s5 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=32 m=32   $ as segment 0
xmphold5 up_s5 up_i hold_p vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=32 m=32   $ as segment 0
xmpsource5 up_d5 vbp_main up_s5 vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=32 m=32   $ as segment 0
xmpcasc5 vctrl vbpc up_d5 vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32   $ as segment 0
xmncasc5 vctrl vbnc dn_d5 vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=32 m=32   $ as segment 0
xmnsink5 dn_d5 vbn_main dn_s5 vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=32 m=32   $ as segment 0
xmnhold5 dn_s5 dnb_i hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32   $ as segment 0
xmndummy5 dn_s5 dnb_i dn_s5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32   $ as segment 0
xmnsw5 dn_s5 dn_i dn_r5 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=32 m=32   $ as segment 0
xmncode5 dn_r5 code_n5 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=32 m=32   $ as segment 0
xmpclamp5 up_r5 code_n5 hold_p vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0
xmnclamp5 dn_r5 code_pb5 hold_n vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as segment 0

* CURRENT REFERENCE
* ib_cp sinks in four units with their switches held on, so every mirror leg sees the unit's own stack.
xmnrefcasc ib_cp vbnc ref_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit
xmnrefsink ref_d ib_cp ref_s vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=4 m=4   $ same stack as a unit
xmnrefsw ref_s vdda ref_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ same stack as a unit
xmnrefcode ref_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit

* PMOS REFERENCE
* Four NMOS units copy ib_cp into a PMOS diode of four units, whose gate vbp sets every PMOS unit.
xmnppullcasc vbp vbnc ppull_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4   $ same stack as a unit
xmnppullsink ppull_d ib_cp ppull_s vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=4 m=4   $ same stack as a unit
xmnppullsw ppull_s vdda ppull_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4   $ same stack as a unit
xmnppullcode ppull_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit
xmprefcode pref_r vssa vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=4 m=4   $ same stack as a unit
xmprefsw pref_s vssa pref_r vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=4 m=4   $ same stack as a unit
xmprefsource pref_d vbp pref_s vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=4 m=4   $ same stack as a unit
xmprefcasc vbp vbpc pref_d vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4   $ same stack as a unit

* REPLICA
* The amplifier sources the current of the master diode so that the replica node rep sits at vctrl,
* which sets the NMOS units equal to the PMOS units at that output voltage. Each replica branch has 16
* units, so its mismatch stays below that of the 8 units at code 8.
xmnmastercasc vbn_rep vbnc master_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2   $ two units, the amplifier's balanced output current
xmnmastersink master_d vbn_rep master_s vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=2 m=2   $ two units, the amplifier's balanced output current
xmnmastersw master_s vdda master_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2   $ two units, the amplifier's balanced output current
xmnmastercode master_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ two units, the amplifier's balanced output current
xmnrepcasc rep vbnc rep_d vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=16 m=16   $ 16 units
xmnrepsink rep_d vbn_rep rep_s vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18 mult=16 m=16   $ 16 units
xmnrepsw rep_s vdda rep_r vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16   $ 16 units
xmnrepcode rep_r vdda vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ 16 units
xmprepcode prep_r vssa vdda vdda sky130_fd_pr__pfet_01v8 w=75 l=0.15 ad=21.75 as=21.75 pd=150.58 ps=150.58 mult=16 m=16   $ 16 units
xmprepsw prep_s vssa prep_r vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=16 m=16   $ 16 units
xmprepsource prep_d vbp prep_s vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78 mult=16 m=16   $ 16 units
xmprepcasc rep vbpc prep_d vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16   $ 16 units
xamp vdda vssa rep vctrl vbn_rep ib_amp bsc_cp_amp
xccomp rep vssa sky130_fd_pr__cap_mim_m3_1 w=80 l=80   $ 12.8 pF dominant pole, because the replica has eight times the master gain

* CASCODE BIAS
xmbpc_pull vbpc ib_cp bpc_s vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ one unit from ib_cp
xmbpc_sw bpc_s vdda vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matches the unit switch drop
xmbpc_diode vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1.2 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ wide, so vbpc sits high and its narrower copy leaves vbnc low; both set the charge balance at 1.2 V
xmbnc_push vbnc vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copies about 0.7 uA of the vbpc diode current
xmbnc_diode vbnc vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, leaves about 0.3 V on the unit sink
xcbnc vbnc vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the cascode gates against the unit kicks
xcbpc vdda vbpc sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ holds the cascode gates against the unit kicks
xmcbnc vssa vbnc vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4   $ MOS capacitor, about 3 pF
xmcbpc vdda vbpc vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4   $ MOS capacitor, about 3 pF

* POWER-DOWN
* pd pulls every bias node to its off rail and opens the tap divider and both follower loads.
xmpdb_n pd_b pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdb_p pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmoff_vbp vbp pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_vbpc vbpc pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_vbn vbn_rep pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_vbnc vbnc pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff_ibcp ib_cp pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARKING VOLTAGES
* hold_n sits below the lowest vctrl and hold_p above the highest, so a parked unit cannot leak into vctrl.
* Each tap is a follower that copies a divider tap through a replica diode, because the parked sources
* dump up to 3 pC a cycle into hold_p at code 63 and a resistive tap would rise with the code.
xrtap1 vdda tap_p vssa sky130_fd_pr__res_high_po w=0.35 l=16   $ about 17.5 kOhm
xrtap2 tap_p tap_n vssa sky130_fd_pr__res_high_po w=0.35 l=47   $ about 51 kOhm
xrtap3 tap_n tap_bottom vssa sky130_fd_pr__res_high_po w=0.35 l=19   $ about 21 kOhm, 20 uA through the divider
xmtap_off tap_bottom pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrep_p gate_p gate_p tap_p tap_p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ replica of the hold_p follower at a twentieth of its current
xmrep_p_sink gate_p ib_cp vssa vssa sky130_fd_pr__nfet_01v8 w=2.8 l=1.4 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ one unit from ib_cp
xmfollow_p vssa gate_p hold_p hold_p sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58   $ sinks the dump current of the parked PMOS sources
xrpull_p pull_p hold_p vssa sky130_fd_pr__res_high_po w=0.35 l=7.8   $ about 8.5 kOhm, some 50 uA through the follower when idle
xmpull_p_off pull_p pd vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgate_p_off gate_p pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgate_p_tap gate_p vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ keeps the hold_p kicks off the follower gate
xmrep_n gate_n gate_n tap_n vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ replica of the hold_n follower at a tenth of its current
xmrep_n_source gate_n vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5.6 l=1.4 ad=1.624 as=1.624 pd=11.78 ps=11.78   $ one unit from vbp
xmfollow_n vdda gate_n hold_n vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ sources the charge that the parked NMOS sources take
xrpull_n hold_n pull_n vssa sky130_fd_pr__res_high_po w=0.35 l=16.4   $ about 18 kOhm, some 25 uA through the follower when idle
xmpull_n_off pull_n pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgate_n_off gate_n pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgate_n_tap gate_n vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ keeps the hold_n kicks off the follower gate
xmchold_n vdda hold_n vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=36 m=36   $ MOS capacitor, about 30 pF, takes the dump of one cycle
xmchold_p vssa hold_p vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=36 m=36   $ MOS capacitor, about 30 pF, takes the dump of one cycle

* GATE LINES
* The unit gates hang off the mirror nodes through 25 kOhm, which keeps the switching kicks of the unit
* sources out of the replica loop.
xrgate_n vbn_rep vbn_main vssa sky130_fd_pr__res_high_po w=0.35 l=22.5   $ 25 kOhm
xrgate_p vbp vbp_main vssa sky130_fd_pr__res_high_po w=0.35 l=22.5   $ 25 kOhm
* Turning on 63 sources pulls each gate line by their channel charge. The split between the NMOS and
* PMOS lines sets the charge balance at code 63.
xcgate_n vbn_main vssa sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF
xcgate_p vdda vbp_main sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF
xmcgate_n vssa vbn_main vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=64 m=64   $ low threshold, inverted at the line voltage, about 54 pF
xmcgate_p vdda vbp_main vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=96 m=96   $ inverted at the line voltage, about 80 pF

.ends
