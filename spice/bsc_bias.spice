.subckt bsc_bias vdda vssa pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf

* POWER-DOWN
xpd_inv pd vssa vssa vdda vdda pd_b sky130_fd_sc_hd__inv_1

* PRESET LADDER
* 36 equal units of 120 ohm from vssa to vdda, tapped at 11, 14, 17 and 23 units. Equal units keep the
* tap ratios exact over corners and temperature. Each unit is two 240 ohm strips in parallel.
* The taps charge C2 directly, so their Thevenin resistance sets the preset time constant: the 4.3 kohm
* total holds the 0.85 V tap at 1.08 kohm (1.27 kohm at ss) for 0.42 mA at tt.
xrladder01 ladder01 ladder_bottom vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder02 ladder02 ladder01 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder03 ladder03 ladder02 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder04 ladder04 ladder03 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder05 ladder05 ladder04 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder06 ladder06 ladder05 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder07 ladder07 ladder06 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder08 ladder08 ladder07 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder09 ladder09 ladder08 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder10 ladder10 ladder09 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder11 vp055 ladder10 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder12 ladder12 vp055 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder13 ladder13 ladder12 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder14 vp070 ladder13 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder15 ladder15 vp070 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder16 ladder16 ladder15 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder17 vp085 ladder16 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder18 ladder18 vp085 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder19 ladder19 ladder18 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder20 ladder20 ladder19 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder21 ladder21 ladder20 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder22 ladder22 ladder21 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder23 vp115 ladder22 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder24 ladder24 vp115 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder25 ladder25 ladder24 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder26 ladder26 ladder25 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder27 ladder27 ladder26 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder28 ladder28 ladder27 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder29 ladder29 ladder28 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder30 ladder30 ladder29 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder31 ladder31 ladder30 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder32 ladder32 ladder31 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder33 ladder33 ladder32 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder34 ladder34 ladder33 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder35 ladder35 ladder34 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xrladder36 vdda ladder35 vssa sky130_fd_pr__res_high_po w=5.73 l=2.95 mult=2 m=2
xmladder_off ladder_bottom pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=72 l=0.15 ad=20.88 as=20.88 pd=144.58 ps=144.58  $ about 8 ohm, lifts the taps by 2 to 3 mV

* REFERENCE DIVIDER
* vref is 8/15 of vdda from the same 12 kohm unit as the filter's R2.
xrdivider01 divider01 divider_bottom vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider02 divider02 divider01 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider03 divider03 divider02 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider04 divider04 divider03 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider05 divider05 divider04 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider06 divider06 divider05 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider07 divider07 divider06 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider08 vref divider07 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider09 divider09 vref vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider10 divider10 divider09 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider11 divider11 divider10 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider12 divider12 divider11 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider13 divider13 divider12 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider14 divider14 divider13 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrdivider15 vdda divider14 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xmdivider_off divider_bottom pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE RESISTOR
* Eight filter units, 96 kohm, carry vref/96k = 10 uA, so the pump current times R2 stays at vref/8.
xrreference01 reference01 vssa vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference02 reference02 reference01 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference03 reference03 reference02 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference04 reference04 reference03 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference05 reference05 reference04 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference06 reference06 reference05 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference07 reference07 reference06 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
xrreference08 res_top reference07 vssa sky130_fd_pr__res_high_po w=1.41 l=50.9

* AMPLIFIER TAIL BIAS
* The tail comes from a long always-on pfet rather than from the reference, so the loop has no zero-current state.
xmtail_source tail_bias pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 2 uA
xmtail_diode tail_bias tail_bias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtail_off tail_bias pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* AMPLIFIER
xmtail amp_tail tail_bias vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin_sense amp_mirror res_top amp_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin_ref gate_p vref amp_tail vssa sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload_diode amp_mirror amp_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmload gate_p amp_mirror vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xccomp gate_p vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ dominant pole, with it the loop keeps 63 degrees or more
xmgate_off gate_p pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* The amplifier's 2 uA tail would take about a microsecond to slew gate_p down from vdda after power-down,
* so this inverter pulls gate_p low until res_top passes about 0.5 V.
xmkick_p kick res_top vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, trips near 0.5 V
xmkick_n kick res_top vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkick gate_p kick kick_enable vssa sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkick_off kick_enable pd_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE BRANCH
xmref ref_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA unit, L=2 for matching
xmref_cascode res_top gate_cascode ref_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
xmcascode_copy cascode_sink gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA
xmcascode_ndiode cascode_sink cascode_sink vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_sink gate_cascode cascode_sink vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcascode_pdiode gate_cascode gate_cascode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ narrow, sits about 0.3 V below the unit gates
xmcascode_off gate_cascode pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUTS
xmcp cp_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcp_cascode ib_cp gate_cascode cp_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp amp_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmamp_cascode ib_amp gate_cascode amp_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvco vco_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10 $ 100 uA charges the ring filter quickly while settle is high
xmvco_cascode ib_vco gate_cascode vco_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=10 m=10
xmpresc presc_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmpresc_cascode ib_presc gate_cascode presc_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmdiv2 div2_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmdiv2_cascode ib_div2 gate_cascode div2_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmbuf buf_cascode gate_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmbuf_cascode ib_buf gate_cascode buf_cascode vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* WIRE LOADS
cw_gate_p gate_p vdda 5f
cw_gate_cascode gate_cascode vdda 5f
cw_res_top res_top vssa 3f
cw_vref vref vssa 2f

.ends bsc_bias
