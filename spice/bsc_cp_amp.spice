.subckt bsc_cp_amp vdda vssa inp inn out ib

* BIAS
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5   $ five units sink ib_amp, 2 uA each
xmtail_n tail_n ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ 4 uA, weak inversion in the pair
xmpull pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 uA into the PMOS bias diode
xmpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_p tail_p pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ 4 uA

* CASCODE BIAS
xmcasp_pull casp ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 uA
xmcasp_diode casp casp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standard threshold, leaves about 0.45 V across the long mirror devices
xmcasn_push casn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 1 uA
xmcasn_diode casn casn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ leaves about 0.3 V across the long sink devices

* NMOS PAIR
* Low-threshold pairs of both kinds: the NMOS pair carries the top of the 0.5 to 1.2 V range and the
* PMOS pair the bottom, where the NMOS tail runs out of headroom.
xmn1 left inp tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 um2, about 45 fF on vctrl, wide for weak inversion
xmn2 right inn tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS PAIR
xmp1 ndiode_p inp tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 15 um2, about 85 fF on vctrl, since the pump's cascodes make a few mV of offset cost under 2 ps
xmp2 ndiode_n inn tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS SUMMING MIRRORS
* left carries the inp half of the NMOS pair and the inn half of the PMOS pair, right the other two,
* so both inputs and both pair drains sit at the same voltage at balance. Every mirror that reaches
* out is a low-voltage cascode, so its two long devices see the same drain voltage whatever out is.
xmleft left_mid left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a quarter of the length and width of a slow design, so that the mirror's pole stays far above the replica loop's crossover
xmleft_cascode left casp left_mid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmright right_mid right vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmright_cascode right casp right_mid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS PAIR LOADS
xmndiode_p ndiode_p ndiode_p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long and narrow, so its low gm keeps its mismatch current small, at 4 um2 for speed
xmndiode_n ndiode_n ndiode_n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcross_p right ndiode_p vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ adds the PMOS pair's inp half to right
xmcross_n left ndiode_n vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ adds the PMOS pair's inn half to left

* OUTPUT
xmsource source_mid left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2   $ twice left, for gm and range
xmsource_cascode out casp source_mid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xmturn turn_mid right vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmturn_cascode sink casp turn_mid vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink_diode sink_mid sink vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink_diode_cascode sink casn sink_mid vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsink sink_low sink vssa vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2   $ twice the turned right current
xmsink_cascode out casn sink_low vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.ends
