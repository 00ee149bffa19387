.subckt bsc_div2 vdda vssa ckp ckn ib ip in qp qn

* BIAS MIRROR
* 20 uA unit at w=4 l=1, the tails' length
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib ib vssa 2f

* MASTER LATCH, TRANSPARENT WHILE CKP IS HIGH
* Mismatch is sized with sigma(Vt) = A_VT/sqrt(WL), A_VT 3.36 mV um (nfet_01v8) and 5.46 mV um
* (nfet_01v8_lvt), and 2.06 % um for res_high_po, from the kit's matching constants.
* Tail of 22 units, about 0.5 mA, so that the clock switches still steer it fully with a 0.4 V clock
* at the slow corner. 88 um^2 for 0.4 mV, since 5 mV on one tail moved the I/Q error by 0.5 deg.
xmtail_m tail_m ib vssa vssa sky130_fd_pr__nfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
* Clock switches of 2.4 um^2, 4.6 mV (the kit scales nfet_01v8's A_VT by 2.1 at l = 0.15), about
* 44 fF on each clock pin. Their offset moves the instant each latch takes over, about 0.05 deg/mV
* at tt. The ring keeps its frequency with this load (1193.6 MHz at tt).
xmclk_mt track_m ckp tail_m vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmclk_mh hold_m ckn tail_m vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Low-threshold input and cross pairs raise the common source enough for the clock switch below
* to turn off at 1.71 V. Input pairs of 4 um^2, 2.7 mV.
xmin_mp in qn track_m vssa sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmin_mn ip qp track_m vssa sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
* cross pair, loop gain above 2; twice the width made the latch slower to leave hold
xmlat_mp in ip hold_m vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlat_mn ip in hold_m vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 880 ohm loads, 0.45 V swing at tt, 34 um^2 each for 0.36%
xrload_mp vdda ip vssa sky130_fd_pr__res_high_po w=4 l=8.4
xrload_mn vdda in vssa sky130_fd_pr__res_high_po w=4 l=8.4

* SLAVE LATCH, TRANSPARENT WHILE CKN IS HIGH
xmtail_s tail_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=88 l=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
xmclk_st track_s ckn tail_s vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmclk_sh hold_s ckp tail_s vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin_sp qn ip track_s vssa sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmin_sn qp in track_s vssa sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58
xmlat_sp qn qp hold_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlat_sn qp qn hold_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrload_sp vdda qp vssa sky130_fd_pr__res_high_po w=4 l=8.4
xrload_sn vdda qn vssa sky130_fd_pr__res_high_po w=4 l=8.4

* WIRES
cw_ckp ckp vssa 2f
cw_ckn ckn vssa 2f
cw_ip ip vssa 3f
cw_in in vssa 3f
cw_qp qp vssa 3f
cw_qn qn vssa 3f
cw_tail_m tail_m vssa 1f
cw_tail_s tail_s vssa 1f

.ends bsc_div2
