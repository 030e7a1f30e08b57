RC with a line that numparam cannot expand
V1 in 0 PWL(0 0 1p 5)
R1 in out {1k
C1 out 0 1p
.tran 1p 5n
.end
