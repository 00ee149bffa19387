.subckt bsc_core vdda vssa vccd vssd ref_clk band0 band1 band2 band3 code0 code1 code2 code3 code4 code5
+ m0 m1 m2 s0 s1 pump_en preset_en sel0 sel1 analog_pd vco_settle div_rst out_en bypass fb_clk far_up far_dn
+ clk_i clk_ib clk_q clk_qb

* BIAS
xbias vdda vssa analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias

* DETECTOR AND PUMP
xpfd vccd vssd ref_clk fb_clk up upb dn dnb far_up far_dn bsc_pfd
xcp vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 pump_en analog_pd ib_cp ib_amp vctrl bsc_cp
xlf vdda vssa vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en bsc_lf

* OSCILLATOR
xvco vdda vssa vtune band0 band1 band2 band3 analog_pd vco_settle ib_vco ckp ckn bsc_vco

* FEEDBACK DIVIDER
xpresc vdda vssa vccd vssd ckp ckn mc ib_presc pout bsc_presc
xswallow vccd vssd pout div_rst m0 m1 m2 s0 s1 mc fb_clk bsc_swallow

* QUADRATURE OUTPUTS
xdiv2 vdda vssa ckp ckn ib_div2 ip in qp qn bsc_div2
xout vdda vssa vccd vssd ip in qp qn ib_buf ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb bsc_outbuf

* WIRES BETWEEN BLOCKS
cw_ckp ckp vssa 12f
cw_ckn ckn vssa 12f
cw_fb fb_clk vssd 6f
cw_pout pout vssd 4f
cw_mc mc vssd 3f
cw_up up vssd 3f
cw_upb upb vssd 3f
cw_dn dn vssd 3f
cw_dnb dnb vssd 3f
cw_ip ip vssa 5f
cw_in in vssa 5f
cw_qp qp vssa 5f
cw_qn qn vssa 5f
cw_ib_cp ib_cp vssa 3f
cw_ib_vco ib_vco vssa 3f

.ends bsc_core
