* BL's coupling to the tail 2.025% above BLb's
.subckt sa_dff BL BLb SAENb DOUT VDD VSS
X0 q BLb tail VDD sg13_lv_pmos w=1u l=0.5u
X1 p BL tail VDD sg13_lv_pmos w=1u l=0.5u
Cw0 BL BLb 1e-15
Cw1 BL VDD 0.8f
Cw2 BLb VDD
+ 0.8f
Cw3 BL tail 0.1531f
Cw4 BLb tail 0.15f
Cw5 tail VDD 2f
Cw6 BL BL 1f
.ends sa_dff
