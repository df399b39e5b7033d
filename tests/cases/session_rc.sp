Session test: a sine into an RC low-pass
V1 in 0 sin(0 0.35 1g)
R1 in p3 1k
C1 p3 0 0.1p
.end
