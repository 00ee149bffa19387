.subckt behav_lf vdda vssa vctrl vtune vp055 vp070 vp085 vp115 sel0 sel1 preset_en
.model preset sw(vt=0.9 vh=0 ron=1k roff=1e12)

* FILTER
R2 vctrl nz 12k
C2 nz vssa 45p
C1 vctrl vssa 1.0p
R3 vctrl vtune 6k
C3 vtune vssa 0.6p

* PRESET
Bhalf half 0 V = 0.5*v(vdda,vssa)
Bsel vsel vssa V = v(sel1,vssa) > v(half) ? (v(sel0,vssa) > v(half) ? v(vp115,vssa) : v(vp085,vssa))
+ : (v(sel0,vssa) > v(half) ? v(vp070,vssa) : v(vp055,vssa))
Spreset vctrl vsel preset_en vssa preset
.ends behav_lf
