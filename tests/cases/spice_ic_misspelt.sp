* rc step whose initial condition names a node that does not exist
v1 a 0 pulse(0 1 0 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
.ic v(bb)=0.5
.meas tran v_tau find v(b) at=1n
.tran 1p 3n
.end
