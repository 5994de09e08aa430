* loop_cells: transconductor into an RC ladder, a two-pole loop with a known gain
.subckt loop_gm d g s b gm=1m
Gm d s g s {gm}
Cg g s 2p
Rg g s 1meg
.ends loop_gm

.subckt loop_cell vss in out gm=1m
XM1 out in vss vss loop_gm gm={gm}
R1 out vss 100k
C1 out vss 10p
R2 out in 20k
.ends loop_cell
