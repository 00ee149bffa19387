.subckt behav_vco vdda vssa vtune b0 b1 b2 b3 pd settle ib ckp ckn fbase=500e6 step=1.08 gain=0.4 vmid=0.85 swing=0.4
.model phase d_osc(cntl_array=[0 10] freq_array=[1e3 10.000001e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=25p t_fall=25p)

* FREQUENCY IN GHZ
* The table adds 1 kHz so that the oscillator never sees zero, and the control takes it off again.
Bhalf half 0 V = 0.5*v(vdda,vssa)
Bband band 0 V = u(v(b0,vssa)-v(half)) + 2*u(v(b1,vssa)-v(half)) + 4*u(v(b2,vssa)-v(half)) + 8*u(v(b3,vssa)-v(half))
Bon on 0 V = 1 - u(v(pd,vssa)-v(half))
Bghz ghz 0 V = max(0, v(on)*{fbase*1e-9}*exp(v(band)*ln({step}))*(1 + {gain}*(v(vtune,vssa) - {vmid})) - 1e-6)

* PHASE INTEGRATOR
Aosc ghz dring phase
Aout [dring] [nring] bridge_out

* CML OUTPUT
Bckp ockp vssa V = v(vdda,vssa) - 0.1 - {swing}*(1 - v(nring))
Bckn ockn vssa V = v(vdda,vssa) - 0.1 - {swing}*v(nring)
Rckp ockp ckp 100
Rckn ockn ckn 100
Rib ib vssa 30k
.ends behav_vco
