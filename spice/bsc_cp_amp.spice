.subckt bsc_cp_amp vdda vssa inp inn out ib

* BIAS
xmbias ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sinks ib_amp, 10 uA
xmtail_n tail_n ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA, 5 uA a side
xmpull pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA into the PMOS bias diode
xmpdiode pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail_p tail_p pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA

* NMOS PAIR
* Low-threshold pairs of both kinds: the NMOS pair carries the top of the 0.5 to 1.2 V range and the
* PMOS pair the bottom, where the NMOS tail runs out of headroom.
xmn1 left inp tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 right inn tail_n vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmload1 left left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode loads keep the drains near vdda-0.7 V
xmload2 right right vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmout out left vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sources the inp-side current of the NMOS pair into out

* PMOS PAIR
xmp1 vssa inp tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 out inn tail_p vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ sources more as inp rises above inn

.ends
