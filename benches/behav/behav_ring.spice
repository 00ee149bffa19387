.subckt behav_ring vtune vssd m0 m1 m2 s0 s1 clk rst_b tau=1n cin=85f
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model flop_one d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
.model gate_not d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_nor d_nor(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model low d_pulldown(load=0)

* TUNING POLE
* vtune is buffered, so the oscillator loads it with cin alone, the V-to-I gate of the transistor ring.
Ebuffer vin vssd vtune vssd 1
Rpole vin vpole 1k
Cpole vpole vssd {tau/1k}
Cin vtune vssd {cin}

* RING
Aring vpole ring ring_table

* RATIO PINS
Aratio [s0 s1 m0 m1 m2] [n0 n1 n2 n3 n4] ratio_in

* DOWN COUNTER
* It counts N down to 1 and loads N on the edge after 1, so every frame holds N ring cycles.
* It starts at 2, so the first reload comes on the second ring edge.
Ab0 d0 ring NULL NULL b0 b0b flop
Ab1 d1 ring NULL NULL b1 b1b flop_one
Ab2 d2 ring NULL NULL b2 b2b flop
Ab3 d3 ring NULL NULL b3 b3b flop
Ab4 d4 ring NULL NULL b4 b4b flop
Ahigh [b1 b2 b3 b4] high_zero gate_nor
Atc [b0 high_zero] tc gate_and
Atcb tc tcb gate_not

* NEXT COUNT
* Bit i toggles when every bit below it is zero.
Az2 [b0 b1] z2 gate_nor
Az3 [b0 b1 b2] z3 gate_nor
Az4 [b0 b1 b2 b3] z4 gate_nor
At1 [b1 b0b] t1 gate_xor
At2 [b2 z2] t2 gate_xor
At3 [b3 z3] t3 gate_xor
At4 [b4 z4] t4 gate_xor

* LOAD OR COUNT
Al0 [tc n0] l0 gate_and
Ak0 [tcb b0b] k0 gate_and
An0 [l0 k0] d0 gate_or
Al1 [tc n1] l1 gate_and
Ak1 [tcb t1] k1 gate_and
An1 [l1 k1] d1 gate_or
Al2 [tc n2] l2 gate_and
Ak2 [tcb t2] k2 gate_and
An2 [l2 k2] d2 gate_or
Al3 [tc n3] l3 gate_and
Ak3 [tcb t3] k3 gate_and
An3 [l3 k3] d3 gate_or
Al4 [tc n4] l4 gate_and
Ak4 [tcb t4] k4 gate_and
An4 [l4 k4] d4 gate_or

* FEEDBACK FRAME
* The kit register takes its clock from the reload edge, as in the transistor counters. It is cleared
* four ring cycles later through its reset, where the counters clock a zero into it, so only the
* falling edge of fb_clk differs.
Ar0 tc ring NULL NULL r0 r0b flop
Ar1 r0 ring NULL NULL r1 r1b flop
Ar2 r1 ring NULL NULL r2 r2b flop
Ar3 r2 ring NULL NULL r3 r3b flop
Ar4 r3 ring NULL NULL r4 r4b flop
Azero zero low
Await zero ring NULL NULL waiting waiting_b flop_one
Arst [r4 waiting] rst_d gate_nor
Adelay r0b clk_d ring_delay

* OUTPUT EDGES
Aout [clk_d rst_d] [clk_source rst_source] stage_out
Rclk clk_source clk 200
Rrst rst_source rst_b 200
.ends behav_ring
