.subckt behav_bias vdda vssa pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf
Bon on 0 V = 1 - u(v(pd,vssa) - 0.5*v(vdda,vssa))

* PRESET VOLTAGES
B055 n055 vssa V = 0.55*v(on)
B070 n070 vssa V = 0.70*v(on)
B085 n085 vssa V = 0.85*v(on)
B115 n115 vssa V = 1.15*v(on)
R055 n055 vp055 1k
R070 n070 vp070 1k
R085 n085 vp085 1k
R115 n115 vp115 1k

* UNIT CURRENTS
Bcp vdda ib_cp I = 10u*v(on)
Bamp vdda ib_amp I = 10u*v(on)
Bvco vdda ib_vco I = 20u*v(on)
Bpresc vdda ib_presc I = 20u*v(on)
Bdiv2 vdda ib_div2 I = 20u*v(on)
Bbuf vdda ib_buf I = 20u*v(on)
.ends behav_bias
