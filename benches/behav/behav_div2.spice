.subckt behav_div2 vdda vssa ckp ckn ib ip in qp qn swing=0.4
.model bridge_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)

* I ON THE RISING EDGE, Q ON THE FALLING EDGE
Bck ckd 0 V = v(ckp,ckn)
Bckb ckbd 0 V = v(ckn,ckp)
Ack [ckd ckbd] [dck dckb] bridge_zero
Ai qb dck NULL NULL qi qib flop
Aq qi dckb NULL NULL q qb flop

* CML OUTPUTS
Aout [qi q] [ni nq] bridge_out
Bip oip vssa V = v(vdda,vssa) - 0.1 - {swing}*(1 - v(ni))
Bin oin vssa V = v(vdda,vssa) - 0.1 - {swing}*v(ni)
Bqp oqp vssa V = v(vdda,vssa) - 0.1 - {swing}*(1 - v(nq))
Bqn oqn vssa V = v(vdda,vssa) - 0.1 - {swing}*v(nq)
Rip oip ip 100
Rin oin in 100
Rqp oqp qp 100
Rqn oqn qn 100
Rib ib vssa 30k
.ends behav_div2
