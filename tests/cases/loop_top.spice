* loop_top: two copies of the loop at different transconductance
.subckt loop_top vss
Xa vss ina outa loop_cell gm=0.2m
Xb vss inb outb loop_cell gm=1m
.ends loop_top
