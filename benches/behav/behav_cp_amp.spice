.subckt behav_cp_amp vdda vssa inp inn out ib
Bmid mid vssa V = 0.5*v(vdda,vssa)
Gm vssa out inp inn 1m
Rout out mid 1Meg
Cout out vssa 1p
Rib ib vssa 30k
.ends behav_cp_amp
