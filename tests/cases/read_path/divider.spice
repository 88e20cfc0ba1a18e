* divider whose output reaches 0.1 V at a lower resistor of 111.11 ohm
.param rlow=1k
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
R2 out 0 {rlow}
