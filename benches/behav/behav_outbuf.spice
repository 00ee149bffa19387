.subckt behav_outbuf vdda vssa vccd vssd ip in qp qn ib ref_clk out_en bypass analog_pd clk_i clk_ib clk_q clk_qb
Bhalf half 0 V = 0.5*v(vccd,vssd)
Bgate gate 0 V = u(v(out_en,vssd)-v(half))*(1 - u(v(analog_pd,vssd)-v(half)))
Bbypass bypass_on 0 V = u(v(bypass,vssd)-v(half))
Bref refn 0 V = u(v(ref_clk,vssd)-v(half))

* CML TO CMOS AND BYPASS
Bi xi 0 V = v(bypass_on) > 0.5 ? v(refn) : 0.5*(1 + tanh(v(ip,in)/0.02))
Bq xq 0 V = v(bypass_on) > 0.5 ? v(refn) : 0.5*(1 + tanh(v(qp,qn)/0.02))

* GATED OUTPUTS
Bclki oi vssd V = v(gate)*v(xi)*v(vccd,vssd)
Bclkib oib vssd V = v(gate)*(1 - v(xi))*v(vccd,vssd)
Bclkq oq vssd V = v(gate)*v(xq)*v(vccd,vssd)
Bclkqb oqb vssd V = v(gate)*(1 - v(xq))*v(vccd,vssd)
Ri oi clk_i 100
Rib oib clk_ib 100
Rq oq clk_q 100
Rqb oqb clk_qb 100
Rbias ib vssa 30k
.ends behav_outbuf
