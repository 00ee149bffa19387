.subckt behav_pfd vccd vssd ref fb up upb dn dnb far_up far_dn
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=40p t_fall=40p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay=340p fall_delay=10p)
.model far_delay d_buffer(rise_delay=1.5n fall_delay=1.5n)
.model high d_pullup(load=0)

* INPUTS
Bref refn 0 V = v(ref,vssd)/max(v(vccd,vssd), 0.1)
Bfb fbn 0 V = v(fb,vssd)/max(v(vccd,vssd), 0.1)
Aref [refn] [dref] bridge_in
Afb [fbn] [dfb] bridge_in
Aone done high

* DETECTOR
Aup done dref NULL dreset dup dupb flop
Adn done dfb NULL dreset ddn ddnb flop
Areset [dup ddn] dreset reset_gate

* FAR FLAGS
Arefd dref drefd far_delay
Afbd dfb dfbd far_delay
Afarup dup drefd NULL NULL dfarup dfarupb flop
Afardn ddn dfbd NULL NULL dfardn dfardnb flop

* OUTPUTS
Aout [dup dupb ddn ddnb dfarup dfardn] [nup nupb ndn ndnb nfarup nfardn] bridge_out
Bup oup vssd V = v(nup)*v(vccd,vssd)
Bupb oupb vssd V = v(nupb)*v(vccd,vssd)
Bdn odn vssd V = v(ndn)*v(vccd,vssd)
Bdnb odnb vssd V = v(ndnb)*v(vccd,vssd)
Bfarup ofarup vssd V = v(nfarup)*v(vccd,vssd)
Bfardn ofardn vssd V = v(nfardn)*v(vccd,vssd)
Rup oup up 200
Rupb oupb upb 200
Rdn odn dn 200
Rdnb odnb dnb 200
Rfarup ofarup far_up 200
Rfardn ofardn far_dn 200
.ends behav_pfd
