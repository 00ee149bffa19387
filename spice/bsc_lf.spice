.subckt bsc_lf vdda vssa vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en

* ZERO BRANCH
* 230 ohm/um plus 280 ohm of heads at w=1.41, so l=50.9 gives 12.0 kohm at tt
xr2 vctrl nz vssa sky130_fd_pr__res_high_po w=1.41 l=50.9
* 25 plates of 900 um^2 at 2 fF/um^2, 45.0 pF
xc2 nz vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7 m=25

* FIRST POLE
* 0.85 pF of MIM, the rest of the 1.0 pF total is pump drains, amplifier input and switches
xc1 vctrl vssa sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
cw_vctrl vctrl vssa 20f

* SECOND POLE
* l=24.85 gives 6.0 kohm at tt
xr3 vctrl vtune vssa sky130_fd_pr__res_high_po w=1.41 l=24.85
* 0.5 pF of MIM, the V-to-I gate and the wire make up the 0.6 pF total
xc3 vtune vssa sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cw_vtune vtune vssa 15f

* PRESET DECODE
xinv0 sel0 vssa vssa vdda vdda sel0b sky130_fd_sc_hd__inv_1
xinv1 sel1 vssa vssa vdda vdda sel1b sky130_fd_sc_hd__inv_1
xnor0 sel1 sel0 vssa vssa vdda vdda pick0 sky130_fd_sc_hd__nor2_1
xnor1 sel1 sel0b vssa vssa vdda vdda pick1 sky130_fd_sc_hd__nor2_1
xnor2 sel1b sel0 vssa vssa vdda vdda pick2 sky130_fd_sc_hd__nor2_1
xnor3 sel1b sel0b vssa vssa vdda vdda pick3 sky130_fd_sc_hd__nor2_1
xinvp0 pick0 vssa vssa vdda vdda pick0b sky130_fd_sc_hd__inv_1
xinvp1 pick1 vssa vssa vdda vdda pick1b sky130_fd_sc_hd__inv_1
xinvp2 pick2 vssa vssa vdda vdda pick2b sky130_fd_sc_hd__inv_1
xinvp3 pick3 vssa vssa vdda vdda pick3b sky130_fd_sc_hd__inv_1
xinve preset_en vssa vssa vdda vdda preset_b sky130_fd_sc_hd__inv_1
cw_preset vpreset vssa 10f

* PRESET MUX
* 4 um pairs, about 600 ohm at 0.85 V against the ladder's 2 kohm
xn0 vp055 pick0 vpreset vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp0 vp055 pick0b vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 vp070 pick1 vpreset vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 vp070 pick1b vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 vp085 pick2 vpreset vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 vp085 pick2b vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3 vp115 pick3 vpreset vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3 vp115 pick3b vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRESET SWITCHES
* C2 is charged directly as well, because through R2 it would take 540 ns to settle
xnc vpreset preset_en vctrl vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc vpreset preset_b vctrl vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide pair for the 45 pF plate
xnz vpreset preset_en nz vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpz vpreset preset_b nz vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bsc_lf
