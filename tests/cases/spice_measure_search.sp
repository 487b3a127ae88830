* rc step searched for crossings that the last levels never reach
* may_fail: t_cross
v1 a 0 pulse(0 1 0 1p 1p 1 2)
r1 a b 1k
c1 b 0 1p
.ic v(b)=0
.control
tran 1p 3n
let reached = 0
foreach level 0.2 0.4 0.6 0.8 0.97 1.2
  let t_cross = -1
  meas tran t_cross when v(b)=$level rise=1
  if t_cross > 0
    let reached = reached + 1
  end
end
echo "levels_reached = $&reached"
meas tran v_tau find v(b) at=1n
.endc
.end
