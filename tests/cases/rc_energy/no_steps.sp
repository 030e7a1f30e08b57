Series RC without a step count
.param r = 1k
.param c = 1p
.param vi = 5
.param tail = 40
V1 in 0 PWL(0 0 1n {vi})
R1 in out {r}
C1 out 0 {c}
.tran 10p 41n
.end
