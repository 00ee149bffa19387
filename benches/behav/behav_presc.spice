.subckt behav_presc vdda vssa vccd vssd ckp ckn mc ib pout
.model bridge_zero adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_nor d_nor(rise_delay=10p fall_delay=10p)

* INPUTS
Bck ckd 0 V = v(ckp,ckn)
Ack [ckd] [dck] bridge_zero
Bmc mcn 0 V = v(mc,vssd)/max(v(vccd,vssd), 0.1)
Amc [mcn] [dmc] bridge_in

* DIVIDE BY 4 OR 5
Aa da dck NULL NULL qa qab flop
Ab qa dck NULL NULL qb qbb flop
Ac dc dck NULL NULL qc qcb flop
Anor [qb qc] da gate_nor
Aand [qb dmc] dc gate_and

* OUTPUT
Aout [qab] [npout] bridge_out
Bpout opout vssd V = v(npout)*v(vccd,vssd)
Rpout opout pout 200
Rib ib vssa 30k
.ends behav_presc
