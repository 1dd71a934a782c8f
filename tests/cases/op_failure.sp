Operating point with no solution
* The behavioural source asks for v*v + 1 = 0, which has no real root, so the
* plain iteration, every stepping method and the transient fallback all fail.
b1 vout 0 i = v(vout)*v(vout) + 1
r1 vout 0 1e9
.control
op
let vout_op = v(vout)
print vout_op
.endc
.end
