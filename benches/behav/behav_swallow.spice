.subckt behav_swallow vccd vssd clk rst m0 m1 m2 s0 s1 mc fb
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=1p fall_delay=1p)
.model flop_set d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=1 rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=5p fall_delay=5p)
.model gate_or d_or(rise_delay=5p fall_delay=5p)
.model gate_nor d_nor(rise_delay=5p fall_delay=5p)
.model gate_xor d_xor(rise_delay=5p fall_delay=5p)
.model gate_xnor d_xnor(rise_delay=5p fall_delay=5p)
.model gate_not d_inverter(rise_delay=5p fall_delay=5p)

* INPUTS
Bclk clkn 0 V = 1 - v(clk,vssd)/max(v(vccd,vssd), 0.1)
Brst rstn 0 V = v(rst,vssd)/max(v(vccd,vssd), 0.1)
Bm0 m0n 0 V = v(m0,vssd)/max(v(vccd,vssd), 0.1)
Bm1 m1n 0 V = v(m1,vssd)/max(v(vccd,vssd), 0.1)
Bm2 m2n 0 V = v(m2,vssd)/max(v(vccd,vssd), 0.1)
Bs0 s0n 0 V = v(s0,vssd)/max(v(vccd,vssd), 0.1)
Bs1 s1n 0 V = v(s1,vssd)/max(v(vccd,vssd), 0.1)
Ain [clkn rstn m0n m1n m2n s0n s1n] [dclk drst dm0 dm1 dm2 ds0 ds1] bridge_in

* M COUNTER, DOWN FROM M TO 1
* It starts at 2, so the first feedback edge comes two prescaler cycles after the ring starts.
Ap0 np0 dclk drst NULL p0 p0b flop
Ap1 np1 dclk NULL drst p1 p1b flop_set
Ap2 np2 dclk NULL drst p2 p2b flop
Areload [p2b p1b p0] reload gate_and
Areloadb reload reloadb gate_not
Ad1 [p1 p0] d1 gate_xnor
Ap10 [p1 p0] p10b gate_nor
Ad2 [p2 p10b] d2 gate_xor
Al0 [reload dm0] l0 gate_and
Al1 [reload dm1] l1 gate_and
Al2 [reload dm2] l2 gate_and
Ak0 [reloadb p0b] k0 gate_and
Ak1 [reloadb d1] k1 gate_and
Ak2 [reloadb d2] k2 gate_and
An0 [l0 k0] np0 gate_or
An1 [l1 k1] np1 gate_or
An2 [l2 k2] np2 gate_or

* S COUNTER, DOWN FROM S TO 0
Ac0 nc0 dclk NULL drst c0 c0b flop
Ac1 nc1 dclk NULL drst c1 c1b flop
Ae0 [reloadb c0b c1] e0 gate_and
Ae1 [reloadb c1 c0] e1 gate_and
Ar0 [reload ds0] r0 gate_and
Ar1 [reload ds1] r1 gate_and
Anc0 [r0 e0] nc0 gate_or
Anc1 [r1 e1] nc1 gate_or
Amc [c0 c1] dmc gate_or

* FEEDBACK EDGE ON RELOAD
Afb reload dclk NULL drst dfb dfbb flop

* OUTPUTS
Aout [dmc dfb] [nmc nfb] bridge_out
Bmc omc vssd V = v(nmc)*v(vccd,vssd)
Bfb ofb vssd V = v(nfb)*v(vccd,vssd)
Rmc omc mc 200
Rfb ofb fb 200
.ends behav_swallow
