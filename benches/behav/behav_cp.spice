.subckt behav_cp vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl unit=2.5u
Bhalf half 0 V = 0.5*v(vdda,vssa)
Bcode units 0 V = u(v(code0,vssa)-v(half)) + 2*u(v(code1,vssa)-v(half)) + 4*u(v(code2,vssa)-v(half))
+ + 8*u(v(code3,vssa)-v(half)) + 16*u(v(code4,vssa)-v(half)) + 32*u(v(code5,vssa)-v(half))
Bon on 0 V = u(v(en,vssa)-v(half))

* SWITCHED CURRENTS
Bsource vdda vctrl I = {unit}*v(units)*v(on)*min(max(v(up,vssa)/v(vdda,vssa), 0), 1)
Bsink vctrl vssa I = {unit}*v(units)*v(on)*min(max(v(dn,vssa)/v(vdda,vssa), 0), 1)

* BIAS INPUT LOADS
Rcp ib_cp vssa 30k
Ramp ib_amp vssa 30k
.ends behav_cp
