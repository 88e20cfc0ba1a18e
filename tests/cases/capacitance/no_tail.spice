* no net named tail
.subckt sa_dff BL BLb SAENb DOUT VDD VSS
X0 q BLb tails VDD sg13_lv_pmos w=1u l=0.5u
X1 p BL tails VDD sg13_lv_pmos w=1u l=0.5u
Cw0 BL BLb 1e-15
Cw1 BL VDD 0.8f
Cw2 BLb VDD
+ 8e-16
Cw3 BL tails 1.5e-16
Cw4 BLb tails 0.15f
Cw5 tails VDD 2f
Cw6 BL BL 1f
.ends sa_dff
