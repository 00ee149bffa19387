.subckt bsc_lf vdda vssa vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en

* ZERO BRANCH
* 230 ohm/um plus 280 ohm of heads at w=1.41, so l=50.9 gives 12.0 kohm at tt
xr2 vctrl nz vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
* 25 plates of 900 um^2 at 2 fF/um^2, 45.0 pF
xc2 nz vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7 m=25

* FIRST POLE
* 0.85 pF of MIM, the rest of the 1.0 pF total is pump drains, amplifier input and wire
xc1 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
cw_vctrl vctrl vssa 20f

* SECOND POLE
* l=24.85 gives 6.0 kohm at tt
xr3 vctrl vtune vssa sky130_fd_pr__res_high_po w=1.41 l=24.85
* 0.56 pF of MIM, the follower's gate and the wire make up the 0.6 pF total
xc3 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=16.7 l=16.7
cw_vtune vtune vssa 15f

* PRESET DECODE
* A tap's switch closes only while its code is selected and preset_en is high.
xinv0 sel0 vssa vssa vdda vdda sel0b sky130_fd_sc_hd__inv_1
xinv1 sel1 vssa vssa vdda vdda sel1b sky130_fd_sc_hd__inv_1
xinve preset_en vssa vssa vdda vdda preset_b sky130_fd_sc_hd__inv_1
xnor0 sel1 sel0 preset_b vssa vssa vdda vdda pick0 sky130_fd_sc_hd__nor3_1
xnor1 sel1 sel0b preset_b vssa vssa vdda vdda pick1 sky130_fd_sc_hd__nor3_1
xnor2 sel1b sel0 preset_b vssa vssa vdda vdda pick2 sky130_fd_sc_hd__nor3_1
xnor3 sel1b sel0b preset_b vssa vssa vdda vdda pick3 sky130_fd_sc_hd__nor3_1
xinvp2 pick2 vssa vssa vdda vdda pick2b sky130_fd_sc_hd__inv_1
xinvp3 pick3 vssa vssa vdda vdda pick3b sky130_fd_sc_hd__inv_1

* PRESET SWITCHES
* Each tap drives C2's node through its own switch, and vctrl follows through R2 within about 12 ns. A
* shared mux node and a second switch onto vctrl would put two weak devices in series with the 45 pF plate.
xn0 vp055 pick0 nz vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ about 0.3 kohm at ss, a PMOS would not turn on at 0.53 V
xn1 vp070 pick1 nz vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ about 0.3 kohm at ss
xn2 vp085 pick2 nz vssa sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ mid-rail, both halves weak at ss
xp2 vp085 pick2b nz vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn3 vp115 pick3 nz vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ helps only while C2's node is low
xp3 vp115 pick3b nz vdda sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ about 0.2 kohm at 1.09 V, ss, and wide enough to stay out of saturation, so the ladder sets the settling
cw_vp055 vp055 vssa 10f
cw_vp070 vp070 vssa 10f
cw_vp085 vp085 vssa 10f
cw_vp115 vp115 vssa 10f

.ends bsc_lf
