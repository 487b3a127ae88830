* rc step with a failed measure that the control section uses
v1 a 0 pulse(0 1 0 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
.ic v(b)=0
.control
tran 1p 3n
meas tran t_never when v(b)=2 rise=1
meas tran v_tau find v(b) at=1n
let t_twice = 2*t_never
print v_tau
.endc
.end
