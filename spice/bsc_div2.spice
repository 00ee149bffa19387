.subckt bsc_div2 vdda vssa ckp ckn ib ip in qp qn

* BIAS MIRROR
* 20 uA unit at w=2 l=0.5
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ib ib vssa 2f

* MASTER LATCH, TRANSPARENT WHILE CKP IS HIGH
* 22 units, about 0.5 mA, so that the clock switches still steer the tail fully with a 0.4 V clock
* at the slow corner.
xmtail_m tail_m ib vssa vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
* Clock switches at 8 um, about 22 fF on each clock pin. Their threshold mismatch moves the instant
* each latch takes over, and at 4 um it gave the worst ss sample 0.6 deg more I/Q error. The ring's
* buffer keeps its frequency with the larger load.
xmclk_mt track_m ckp tail_m vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmclk_mh hold_m ckn tail_m vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Low-threshold input and cross pairs raise the common source enough for the clock switch below
* to turn off at 1.71 V. Input pairs of 2 um^2 for the I/Q match.
xmin_mp in qn track_m vssa sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmin_mn ip qp track_m vssa sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
* cross pair, loop gain above 2
xmlat_mp in ip hold_m vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlat_mn ip in hold_m vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 880 ohm loads, 0.45 V swing at tt
xrload_mp vdda ip vssa sky130_fd_pr__res_high_po w=2 l=4.2
xrload_mn vdda in vssa sky130_fd_pr__res_high_po w=2 l=4.2

* SLAVE LATCH, TRANSPARENT WHILE CKN IS HIGH
xmtail_s tail_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xmclk_st track_s ckn tail_s vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmclk_sh hold_s ckp tail_s vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin_sp qn ip track_s vssa sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmin_sn qp in track_s vssa sky130_fd_pr__nfet_01v8_lvt w=13.5 l=0.15 ad=3.915 as=3.915 pd=27.58 ps=27.58
xmlat_sp qn qp hold_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlat_sn qp qn hold_s vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrload_sp vdda qp vssa sky130_fd_pr__res_high_po w=2 l=4.2
xrload_sn vdda qn vssa sky130_fd_pr__res_high_po w=2 l=4.2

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
