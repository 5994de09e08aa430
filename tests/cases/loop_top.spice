* loop_top: two copies of the loop at different transconductance
.subckt loop_top vss
Xa vss ina outa loop_cell gm=0.5m
Xb vss inb outb loop_cell gm=2m
.ends loop_top
