.subckt bsc_presc vdda vssa vccd vssd ckp ckn mc ib pout

* BIAS
* 20 uA unit, every tail a multiple of it
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 for mirror output resistance

* INPUT CLOCK BUFFER
* Two stages of 400 uA and 1.25 kohm, each with a 0.5 V swing. At low frequency the ring's buffer
* sags toward each crossing, and latch clocks that follow it open the slaves before the masters
* close, so the data races round the loop. The second stage's gain holds the latch clocks at full
* swing up to the crossing.
xmbuf_tail buf_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 uA
xmbuf_p ck1n ckp buf_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.3 fF small-signal on each input at tt
xmbuf_n ck1p ckn buf_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrbuf_p ck1_cm ck1p vssa sky130_fd_pr__res_high_po w=0.69 l=1.55 $ 1.25 kohm
xrbuf_n ck1_cm ck1n vssa sky130_fd_pr__res_high_po w=0.69 l=1.55
xrbuf_cm vdda ck1_cm vssa sky130_fd_pr__res_high_po w=1.41 l=2.05 $ 750 ohm, clock levels 0.3 V below vdda
cw_ck1p ck1p vssa 2f
cw_ck1n ck1n vssa 2f

* second stage
xmlim_tail lim_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 400 uA
xmlim_p ckbn ck1p lim_s vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the first stage's load of six 3 um clock gates a side
xmlim_n ckbp ck1n lim_s vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrlim_p ck_cm ckbp vssa sky130_fd_pr__res_high_po w=0.69 l=1.55 $ 1.25 kohm
xrlim_n ck_cm ckbn vssa sky130_fd_pr__res_high_po w=0.69 l=1.55
xrlim_cm vdda ck_cm vssa sky130_fd_pr__res_high_po w=1.41 l=2.05 $ 750 ohm
cw_ckbp ckbp vssa 5f
cw_ckbn ckbn vssa 5f

* FLIP-FLOP 1, MASTER, D = NOT Q2 AND NOT Q3
* Transparent while the clock is low. The AND is merged into the track pair: the series branch
* conducts only with both q2n and q3n high, the parallel branch with either q2p or q3p high.
xm1m_tail m1m_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 160 uA
xm1m_ckt m1m_t ckbn m1m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ steers the tail with 0.5 V of clock swing
xm1m_ckh m1m_h ckbp m1m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1m_sa m1mn q2n m1m_x vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair twice as wide
xm1m_sb m1m_x q3n m1m_t vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1m_pa m1mp q2p m1m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um lifts the common source above the low clock level
xm1m_pb m1mp q3p m1m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1m_hp m1mn m1mp m1m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ loop gain about 2 with 2.8 kohm
xm1m_hn m1mp m1mn m1m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1m_p vdda m1mp vssa sky130_fd_pr__res_high_po w=0.69 l=4.8 $ 2.8 kohm, 0.45 V swing
xr1m_n vdda m1mn vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_m1mp m1mp vssa 2f
cw_m1mn m1mn vssa 2f

* FLIP-FLOP 1, SLAVE
xm1s_tail m1s_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1s_ckt m1s_t ckbp m1s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1s_ckh m1s_h ckbn m1s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1s_dp q1n m1mp m1s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1s_dn q1p m1mn m1s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1s_hp q1n q1p m1s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1s_hn q1p q1n m1s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1s_p vdda q1p vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
xr1s_n vdda q1n vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_q1p q1p vssa 2f
cw_q1n q1n vssa 2f

* FLIP-FLOP 2, MASTER, D = Q1
xm2m_tail m2m_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m_ckt m2m_t ckbn m2m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2m_ckh m2m_h ckbp m2m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2m_dp m2mn q1p m2m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m_dn m2mp q1n m2m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m_hp m2mn m2mp m2m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2m_hn m2mp m2mn m2m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2m_p vdda m2mp vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
xr2m_n vdda m2mn vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_m2mp m2mp vssa 2f
cw_m2mn m2mn vssa 2f

* FLIP-FLOP 2, SLAVE
xm2s_tail m2s_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s_ckt m2s_t ckbp m2s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2s_ckh m2s_h ckbn m2s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2s_dp q2n m2mp m2s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s_dn q2p m2mn m2s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s_hp q2n q2p m2s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2s_hn q2p q2n m2s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2s_p vdda q2p vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
xr2s_n vdda q2n vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_q2p q2p vssa 3f
cw_q2n q2n vssa 3f

* FLIP-FLOP 3, MASTER, D = Q2 AND MC
* mc is a static CMOS level here. With mc low the series switch opens the q2p side and mcb
* steers the whole track current to the zero side.
xm3m_tail m3m_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3m_ckt m3m_t ckbn m3m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3m_ckh m3m_h ckbp m3m_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3m_dp m3mn q2p m3m_x vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3m_sw m3m_x mcbuf m3m_t vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full-swing gate, low drop
xm3m_dn m3mp q2n m3m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3m_force m3mp mcb m3m_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full-swing gate takes the whole track current
xm3m_hp m3mn m3mp m3m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3m_hn m3mp m3mn m3m_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3m_p vdda m3mp vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
xr3m_n vdda m3mn vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_m3mp m3mp vssa 2f
cw_m3mn m3mn vssa 2f

* FLIP-FLOP 3, SLAVE
xm3s_tail m3s_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3s_ckt m3s_t ckbp m3s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3s_ckh m3s_h ckbn m3s_s vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3s_dp q3n m3mp m3s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3s_dn q3p m3mn m3s_t vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3s_hp q3n q3p m3s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3s_hn q3p q3n m3s_h vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr3s_p vdda q3p vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
xr3s_n vdda q3n vssa sky130_fd_pr__res_high_po w=0.69 l=4.8
cw_q3p q3p vssa 2f
cw_q3n q3n vssa 2f

* MODULUS CONTROL
xmmci_p mcb mc vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, small
xmmci_n mcb mc vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmmcb_p mcbuf mcb vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmmcb_n mcbuf mcb vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_mc mc vssd 2f
cw_mcb mcb vssd 1f
cw_mcbuf mcbuf vssd 1f

* CML TO CMOS
* Differential pair with mirrored push-pull output, full swing from the 0.45 V CML level.
* q2n drives the left side so that cmos_o follows Q2, and pout falls with Q2.
xmcv_tail cv_s ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 uA
xmcv_inl cv_l q2n cv_s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full steering at 0.45 V swing
xmcv_inr cv_r q2p cv_s vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcv_ldl cv_l cv_l vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcv_ldr cv_r cv_r vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcv_mpl cv_m cv_l vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcv_mpr cmos_o cv_r vccd vccd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcv_mnd cv_m cv_m vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width, balanced rise and fall
xmcv_mno cmos_o cv_m vssd vssd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_cmos_o cmos_o vssd 1f

* OUTPUT INVERTERS
xmo1_p pout_b cmos_o vccd vccd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1_n pout_b cmos_o vssd vssd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2_p pout pout_b vccd vccd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the counters' clock buffer
xmo2_n pout pout_b vssd vssd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cw_pout_b pout_b vssd 1f
cw_pout pout vssd 5f

.ends bsc_presc
