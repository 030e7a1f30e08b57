RC bench without models, for the load and point decks
.param rval=1k
V1 in 0 PWL(0 0 1p 5)
R1 in out {rval}
C1 out 0 {cval}
.tran 1p 5n
.end
