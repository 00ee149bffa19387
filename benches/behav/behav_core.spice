.subckt behav_core vdda vssa vccd vssd ref_clk band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ m0 m1 m2 s0 s1 pump_en preset_en sel0 sel1 analog_pd vco_settle div_rst out_en bypass fb_clk far_up far_dn
+ clk_i clk_ib clk_q clk_qb
xbias vdda vssa analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf behav_bias
xpfd vccd vssd ref_clk fb_clk up upb dn dnb far_up far_dn behav_pfd
xcp vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vctrl behav_cp
xlf vdda vssa vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en behav_lf
xvco vdda vssa vtune band0 band1 band2 band3 analog_pd vco_settle ib_vco ckp ckn behav_vco
xpresc vdda vssa vccd vssd ckp ckn mc ib_presc pout behav_presc
xswallow vccd vssd pout div_rst m0 m1 m2 s0 s1 mc fb_clk behav_swallow
xdiv2 vdda vssa ckp ckn ib_div2 ip in qp qn behav_div2
xout vdda vssa vccd vssd ip in qp qn ib_buf ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb behav_outbuf
.ends behav_core
