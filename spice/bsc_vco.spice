.subckt bsc_vco vdda vssa vtune b0 b1 b2 b3 pd settle ib ckp ckn

* POWER DOWN
xmpdin pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpdip pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdib ib pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdfg fixed_gate pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdpb bias_p pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdvd tune_mirror pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdsh tune_shift pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdtb tune_bias pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS FROM IB
xmib ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ 100 uA diode, the fixed foot's geometry

* FIXED RING CURRENT
* The resistor string and xcf hold the foot's gate with a pole near 5 kHz, so bias and diode noise does not reach
* the ring. settle shorts the string from analog_pd falling to the end of BIAS.
xrf1 ib filter1 vssa sky130_fd_pr__res_high_po w=0.35 l=318 $ eight segments, about 2.5 MOhm
xrf2 filter1 filter2 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf3 filter2 filter3 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf4 filter3 filter4 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf5 filter4 filter5 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf6 filter5 filter6 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf7 filter6 filter7 vssa sky130_fd_pr__res_high_po w=0.35 l=318
xrf8 filter7 fixed_gate vssa sky130_fd_pr__res_high_po w=0.35 l=318
xcf fixed_gate vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4 $ 5.4 pF, with the foot and tail gates about 13 pF
xmset ib settle fixed_gate vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ body effect leaves it only 0.2 V of overdrive, so it is wide; opening it moves the gate by tens of uV
xmfix ring_low fixed_gate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=48 $ 1.2 mA, L = 2 for flicker, wide for headroom at ss
xmbn bias_p fixed_gate vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 uA
xmbp bias_p bias_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8

* V-TO-I
xmfs tune_shift bias_p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=8 $ 40 uA puts the follower's pole above 200 MHz, eight fingers keep it saturated 0.11 V below vdda at slow-cold
xmf vssa vtune tune_shift tune_shift sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=600.58 ps=600.58 $ weak inversion keeps the lift under 0.45 V at slow-cold, own well
xmvi tune_mirror tune_shift tune_source vssa sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xrvi tune_source vssa vssa sky130_fd_pr__res_high_po w=1.41 l=5.45 $ about 1.5 kOhm sets the gain
xmvd tune_mirror tune_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=18
xmvo tune_bias tune_mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=18
xmtb tune_bias tune_bias vssa vssa sky130_fd_pr__nfet_01v8 w=69 l=1.5 ad=20.01 as=20.01 pd=138.58 ps=138.58 m=2
xmtune ring_low tune_bias vssa vssa sky130_fd_pr__nfet_01v8 w=69 l=1.5 ad=20.01 as=20.01 pd=138.58 ps=138.58 m=4 $ tuned foot, twice the branch
xcdl ring_low vssa sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF steadies the ring foot within a cycle
cw_tune_shift tune_shift vssa 100f $ the follower's own well and its route

* RING
xmr1pn s1p s3p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ L above minimum for flicker, lvt for speed at a 1.2 V swing
xmr1pp s1p s3p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twice the NMOS width for equal edges
xmr1nn s1n s3n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr1np s1n s3n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml1pn s1n s1p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch at a fifth of the inverter keeps the rails apart without slowing them
xml1pp s1n s1p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml1nn s1p s1n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml1np s1p s1n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2pn s2p s1p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2pp s2p s1p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmr2nn s2n s1n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr2np s2n s1n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml2pn s2n s2p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2pp s2n s2p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2nn s2p s2n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2np s2p s2n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr3pn s3p s2p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr3pp s3p s2p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmr3nn s3n s2n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmr3np s3n s2n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xml3pn s3n s3p ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3pp s3n s3p vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3nn s3p s3n ring_low vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3np s3p s3n vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_s1p s1p vssa 18f $ routing to 15 band capacitors, their top plates and the next stage
cw_s1n s1n vssa 18f
cw_s2p s2p vssa 18f
cw_s2n s2n vssa 18f
cw_s3p s3p vssa 18f
cw_s3n s3n vssa 18f

* BAND DECODE
* Static gates of minimum size, en_k is high while the code is below k.
xmi3n b3n b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3p b3n b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1n b1n b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p b1n b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32ona hi_lt1 b3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg32onb hi_lt1 b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg32opa g32o_stack b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmg32opb hi_lt1 b2 g32o_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmg32oin hi_ge1 hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg32oip hi_ge1 hi_lt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32ana hi_lt3 b3 g32a_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32anb g32a_stack b2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32apa hi_lt3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32apb hi_lt3 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg32ain hi_ge3 hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg32aip hi_ge3 hi_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10ona lo_lt1 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg10onb lo_lt1 b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg10opa g10o_stack b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmg10opb lo_lt1 b0 g10o_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmg10oin lo_ge1 lo_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg10oip lo_ge1 lo_lt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10ana lo_lt3 b1 g10a_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10anb g10a_stack b0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10apa lo_lt3 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10apb lo_lt3 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg10ain lo_ge3 lo_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg10aip lo_ge3 lo_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme1na en1 hi_ge1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme1nb en1 lo_ge1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme1pa e1_stack hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme1pb en1 lo_ge1 e1_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme2na en2 hi_ge1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme2nb en2 b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme2pa e2_stack hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme2pb en2 b1 e2_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme3na en3 hi_ge1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme3nb en3 lo_ge3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xme3pa e3_stack hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme3pb en3 lo_ge3 e3_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xme5xna en5_low b3n e5x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5xnb e5x_stack lo_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5xpa en5_low b3n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5xpb en5_low lo_lt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5na en5 hi_ge1 e5_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5nb e5_stack en5_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5pa en5 hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme5pb en5 en5_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6xna en6_low b3n e6x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6xnb e6x_stack b1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6xpa en6_low b3n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6xpb en6_low b1n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6na en6 hi_ge1 e6_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6nb e6_stack en6_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6pa en6 hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme6pb en6 en6_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7xna en7_low b3n e7x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7xnb e7x_stack lo_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7xpa en7_low b3n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7xpb en7_low lo_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7na en7 hi_ge1 e7_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7nb e7_stack en7_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7pa en7 hi_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme7pb en7 en7_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9xna en9_low hi_lt3 e9x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9xnb e9x_stack lo_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9xpa en9_low hi_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9xpb en9_low lo_lt1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9na en9 b3 e9_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9nb e9_stack en9_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9pa en9 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme9pb en9 en9_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10xna en10_low hi_lt3 e10x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10xnb e10x_stack b1n vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10xpa en10_low hi_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10xpb en10_low b1n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10na en10 b3 e10_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10nb e10_stack en10_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10pa en10 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme10pb en10 en10_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11xna en11_low hi_lt3 e11x_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11xnb e11x_stack lo_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11xpa en11_low hi_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11xpb en11_low lo_lt3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11na en11 b3 e11_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11nb e11_stack en11_low vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11pa en11 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme11pb en11 en11_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme13na en13 hi_ge3 e13_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme13nb e13_stack lo_ge1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme13pa en13 hi_ge3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme13pb en13 lo_ge1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme14na en14 hi_ge3 e14_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme14nb e14_stack b1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme14pa en14 hi_ge3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme14pb en14 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme15na en15 hi_ge3 e15_stack vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme15nb e15_stack lo_ge3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme15pa en15 hi_ge3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xme15pb en15 lo_ge3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BAND CAPACITORS
xc1s1p s1p band1_s1p sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01 $ 54.0 fF
xms1s1p band1_s1p en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82 $ on-resistance times C near 10 ps
xc1s1n s1n band1_s1n sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
xms1s1n band1_s1n en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xc1s2p s2p band1_s2p sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
xms1s2p band1_s2p en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xc1s2n s2n band1_s2n sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
xms1s2n band1_s2n en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xc1s3p s3p band1_s3p sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
xms1s3p band1_s3p en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xc1s3n s3n band1_s3n sky130_fd_pr__cap_mim_m3_1 w=5.01 l=5.01
xms1s3n band1_s3n en1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xc2s1p s1p band2_s1p sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77 $ 48.9 fF
xms2s1p band2_s1p en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc2s1n s1n band2_s1n sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77
xms2s1n band2_s1n en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc2s2p s2p band2_s2p sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77
xms2s2p band2_s2p en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc2s2n s2n band2_s2n sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77
xms2s2n band2_s2n en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc2s3p s3p band2_s3p sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77
xms2s3p band2_s3p en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc2s3n s3n band2_s3n sky130_fd_pr__cap_mim_m3_1 w=4.77 l=4.77
xms2s3n band2_s3n en2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54
xc3s1p s1p band3_s1p sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56 $ 44.7 fF
xms3s1p band3_s1p en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc3s1n s1n band3_s1n sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xms3s1n band3_s1n en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc3s2p s2p band3_s2p sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xms3s2p band3_s2p en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc3s2n s2n band3_s2n sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xms3s2n band3_s2n en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc3s3p s3p band3_s3p sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xms3s3p band3_s3p en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc3s3n s3n band3_s3n sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
xms3s3n band3_s3n en3 vssa vssa sky130_fd_pr__nfet_01v8 w=1.34 l=0.15 ad=0.3886 as=0.3886 pd=3.26 ps=3.26
xc4s1p s1p band4_s1p sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36 $ 40.9 fF
xms4s1p band4_s1p hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc4s1n s1n band4_s1n sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xms4s1n band4_s1n hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc4s2p s2p band4_s2p sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xms4s2p band4_s2p hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc4s2n s2n band4_s2n sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xms4s2n band4_s2n hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc4s3p s3p band4_s3p sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xms4s3p band4_s3p hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc4s3n s3n band4_s3n sky130_fd_pr__cap_mim_m3_1 w=4.36 l=4.36
xms4s3n band4_s3n hi_lt1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.23 l=0.15 ad=0.3567 as=0.3567 pd=3.04 ps=3.04
xc5s1p s1p band5_s1p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 37.0 fF
xms5s1p band5_s1p en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc5s1n s1n band5_s1n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xms5s1n band5_s1n en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc5s2p s2p band5_s2p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xms5s2p band5_s2p en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc5s2n s2n band5_s2n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xms5s2n band5_s2n en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc5s3p s3p band5_s3p sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xms5s3p band5_s3p en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc5s3n s3n band5_s3n sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15
xms5s3n band5_s3n en5 vssa vssa sky130_fd_pr__nfet_01v8 w=1.13 l=0.15 ad=0.3277 as=0.3277 pd=2.84 ps=2.84
xc6s1p s1p band6_s1p sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95 $ 33.5 fF
xms6s1p band6_s1p en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc6s1n s1n band6_s1n sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xms6s1n band6_s1n en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc6s2p s2p band6_s2p sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xms6s2p band6_s2p en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc6s2n s2n band6_s2n sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xms6s2n band6_s2n en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc6s3p s3p band6_s3p sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xms6s3p band6_s3p en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc6s3n s3n band6_s3n sky130_fd_pr__cap_mim_m3_1 w=3.95 l=3.95
xms6s3n band6_s3n en6 vssa vssa sky130_fd_pr__nfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64
xc7s1p s1p band7_s1p sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77 $ 30.6 fF
xms7s1p band7_s1p en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc7s1n s1n band7_s1n sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xms7s1n band7_s1n en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc7s2p s2p band7_s2p sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xms7s2p band7_s2p en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc7s2n s2n band7_s2n sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xms7s2n band7_s2n en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc7s3p s3p band7_s3p sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xms7s3p band7_s3p en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc7s3n s3n band7_s3n sky130_fd_pr__cap_mim_m3_1 w=3.77 l=3.77
xms7s3n band7_s3n en7 vssa vssa sky130_fd_pr__nfet_01v8 w=0.94 l=0.15 ad=0.2726 as=0.2726 pd=2.46 ps=2.46
xc8s1p s1p band8_s1p sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59 $ 27.7 fF
xms8s1p band8_s1p b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc8s1n s1n band8_s1n sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xms8s1n band8_s1n b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc8s2p s2p band8_s2p sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xms8s2p band8_s2p b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc8s2n s2n band8_s2n sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xms8s2n band8_s2n b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc8s3p s3p band8_s3p sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xms8s3p band8_s3p b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc8s3n s3n band8_s3n sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xms8s3n band8_s3n b3n vssa vssa sky130_fd_pr__nfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3
xc9s1p s1p band9_s1p sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42 $ 25.1 fF
xms9s1p band9_s1p en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc9s1n s1n band9_s1n sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42
xms9s1n band9_s1n en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc9s2p s2p band9_s2p sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42
xms9s2p band9_s2p en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc9s2n s2n band9_s2n sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42
xms9s2n band9_s2n en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc9s3p s3p band9_s3p sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42
xms9s3p band9_s3p en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc9s3n s3n band9_s3n sky130_fd_pr__cap_mim_m3_1 w=3.42 l=3.42
xms9s3n band9_s3n en9 vssa vssa sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14
xc10s1p s1p band10_s1p sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 $ 23.0 fF
xms10s1p band10_s1p en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc10s1n s1n band10_s1n sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xms10s1n band10_s1n en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc10s2p s2p band10_s2p sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xms10s2p band10_s2p en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc10s2n s2n band10_s2n sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xms10s2n band10_s2n en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc10s3p s3p band10_s3p sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xms10s3p band10_s3p en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc10s3n s3n band10_s3n sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27
xms10s3n band10_s3n en10 vssa vssa sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2 ps=2
xc11s1p s1p band11_s1p sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11 $ 20.8 fF
xms11s1p band11_s1p en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc11s1n s1n band11_s1n sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xms11s1n band11_s1n en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc11s2p s2p band11_s2p sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xms11s2p band11_s2p en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc11s2n s2n band11_s2n sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xms11s2n band11_s2n en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc11s3p s3p band11_s3p sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xms11s3p band11_s3p en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc11s3n s3n band11_s3n sky130_fd_pr__cap_mim_m3_1 w=3.11 l=3.11
xms11s3n band11_s3n en11 vssa vssa sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.9 ps=1.9
xc12s1p s1p band12_s1p sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97 $ 19.0 fF
xms12s1p band12_s1p hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc12s1n s1n band12_s1n sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
xms12s1n band12_s1n hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc12s2p s2p band12_s2p sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
xms12s2p band12_s2p hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc12s2n s2n band12_s2n sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
xms12s2n band12_s2n hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc12s3p s3p band12_s3p sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
xms12s3p band12_s3p hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc12s3n s3n band12_s3n sky130_fd_pr__cap_mim_m3_1 w=2.97 l=2.97
xms12s3n band12_s3n hi_lt3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s1p s1p band13_s1p sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83 $ 17.2 fF
xms13s1p band13_s1p en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s1n s1n band13_s1n sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xms13s1n band13_s1n en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s2p s2p band13_s2p sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xms13s2p band13_s2p en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s2n s2n band13_s2n sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xms13s2n band13_s2n en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s3p s3p band13_s3p sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xms13s3p band13_s3p en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc13s3n s3n band13_s3n sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xms13s3n band13_s3n en13 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s1p s1p band14_s1p sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69 $ 15.6 fF
xms14s1p band14_s1p en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s1n s1n band14_s1n sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69
xms14s1n band14_s1n en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s2p s2p band14_s2p sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69
xms14s2p band14_s2p en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s2n s2n band14_s2n sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69
xms14s2n band14_s2n en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s3p s3p band14_s3p sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69
xms14s3p band14_s3p en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc14s3n s3n band14_s3n sky130_fd_pr__cap_mim_m3_1 w=2.69 l=2.69
xms14s3n band14_s3n en14 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s1p s1p band15_s1p sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 $ 14.2 fF
xms15s1p band15_s1p en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s1n s1n band15_s1n sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57
xms15s1n band15_s1n en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s2p s2p band15_s2p sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57
xms15s2p band15_s2p en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s2n s2n band15_s2n sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57
xms15s2n band15_s2n en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s3p s3p band15_s3p sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57
xms15s3p band15_s3p en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
xc15s3n s3n band15_s3n sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57
xms15s3n band15_s3n en15 vssa vssa sky130_fd_pr__nfet_01v8 w=0.61 l=0.15 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
* Bottom plate of each capacitor with its switch drain wiring
cw_band1_s1p band1_s1p vssa 1f
cw_band1_s1n band1_s1n vssa 1f
cw_band1_s2p band1_s2p vssa 1f
cw_band1_s2n band1_s2n vssa 1f
cw_band1_s3p band1_s3p vssa 1f
cw_band1_s3n band1_s3n vssa 1f
cw_band2_s1p band2_s1p vssa 1f
cw_band2_s1n band2_s1n vssa 1f
cw_band2_s2p band2_s2p vssa 1f
cw_band2_s2n band2_s2n vssa 1f
cw_band2_s3p band2_s3p vssa 1f
cw_band2_s3n band2_s3n vssa 1f
cw_band3_s1p band3_s1p vssa 1f
cw_band3_s1n band3_s1n vssa 1f
cw_band3_s2p band3_s2p vssa 1f
cw_band3_s2n band3_s2n vssa 1f
cw_band3_s3p band3_s3p vssa 1f
cw_band3_s3n band3_s3n vssa 1f
cw_band4_s1p band4_s1p vssa 1f
cw_band4_s1n band4_s1n vssa 1f
cw_band4_s2p band4_s2p vssa 1f
cw_band4_s2n band4_s2n vssa 1f
cw_band4_s3p band4_s3p vssa 1f
cw_band4_s3n band4_s3n vssa 1f
cw_band5_s1p band5_s1p vssa 1f
cw_band5_s1n band5_s1n vssa 1f
cw_band5_s2p band5_s2p vssa 1f
cw_band5_s2n band5_s2n vssa 1f
cw_band5_s3p band5_s3p vssa 1f
cw_band5_s3n band5_s3n vssa 1f
cw_band6_s1p band6_s1p vssa 1f
cw_band6_s1n band6_s1n vssa 1f
cw_band6_s2p band6_s2p vssa 1f
cw_band6_s2n band6_s2n vssa 1f
cw_band6_s3p band6_s3p vssa 1f
cw_band6_s3n band6_s3n vssa 1f
cw_band7_s1p band7_s1p vssa 1f
cw_band7_s1n band7_s1n vssa 1f
cw_band7_s2p band7_s2p vssa 1f
cw_band7_s2n band7_s2n vssa 1f
cw_band7_s3p band7_s3p vssa 1f
cw_band7_s3n band7_s3n vssa 1f
cw_band8_s1p band8_s1p vssa 1f
cw_band8_s1n band8_s1n vssa 1f
cw_band8_s2p band8_s2p vssa 1f
cw_band8_s2n band8_s2n vssa 1f
cw_band8_s3p band8_s3p vssa 1f
cw_band8_s3n band8_s3n vssa 1f
cw_band9_s1p band9_s1p vssa 1f
cw_band9_s1n band9_s1n vssa 1f
cw_band9_s2p band9_s2p vssa 1f
cw_band9_s2n band9_s2n vssa 1f
cw_band9_s3p band9_s3p vssa 1f
cw_band9_s3n band9_s3n vssa 1f
cw_band10_s1p band10_s1p vssa 1f
cw_band10_s1n band10_s1n vssa 1f
cw_band10_s2p band10_s2p vssa 1f
cw_band10_s2n band10_s2n vssa 1f
cw_band10_s3p band10_s3p vssa 1f
cw_band10_s3n band10_s3n vssa 1f
cw_band11_s1p band11_s1p vssa 1f
cw_band11_s1n band11_s1n vssa 1f
cw_band11_s2p band11_s2p vssa 1f
cw_band11_s2n band11_s2n vssa 1f
cw_band11_s3p band11_s3p vssa 1f
cw_band11_s3n band11_s3n vssa 1f
cw_band12_s1p band12_s1p vssa 1f
cw_band12_s1n band12_s1n vssa 1f
cw_band12_s2p band12_s2p vssa 1f
cw_band12_s2n band12_s2n vssa 1f
cw_band12_s3p band12_s3p vssa 1f
cw_band12_s3n band12_s3n vssa 1f
cw_band13_s1p band13_s1p vssa 1f
cw_band13_s1n band13_s1n vssa 1f
cw_band13_s2p band13_s2p vssa 1f
cw_band13_s2n band13_s2n vssa 1f
cw_band13_s3p band13_s3p vssa 1f
cw_band13_s3n band13_s3n vssa 1f
cw_band14_s1p band14_s1p vssa 1f
cw_band14_s1n band14_s1n vssa 1f
cw_band14_s2p band14_s2p vssa 1f
cw_band14_s2n band14_s2n vssa 1f
cw_band14_s3p band14_s3p vssa 1f
cw_band14_s3n band14_s3n vssa 1f
cw_band15_s1p band15_s1p vssa 1f
cw_band15_s1n band15_s1n vssa 1f
cw_band15_s2p band15_s2p vssa 1f
cw_band15_s2n band15_s2n vssa 1f
cw_band15_s3p band15_s3p vssa 1f
cw_band15_s3n band15_s3n vssa 1f

* CML BUFFER
xmbt buffer_tail fixed_gate vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32 $ 0.8 mA tail for a 0.5 V swing, from the filtered gate
* The pair's offset moves the crossing of ckp and ckn, so the divider's I/Q error follows it, about
* 0.3 deg for 10 mV. At 12/0.3 it is 2.9 mV a device (A_VT 5.46 mV um) against 5.7 mV at 6/0.15, for
* about 22 fF more on the ring's last stage, which slows the ring by 2%.
xmba ckn s3p buffer_tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbb ckp s3n buffer_tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrla vdda ckn vssa sky130_fd_pr__res_high_po w=2.85 l=3.1 $ 500 Ohm, 0.5 V swing
xrlb vdda ckp vssa sky130_fd_pr__res_high_po w=2.85 l=3.1
cw_ckp ckp vssa 5f
cw_ckn ckn vssa 5f
.ends bsc_vco
