Operating point forced onto the transient fallback
* optran with no plain iteration and no gmin or source stepping sends the
* operating point straight to ngspice's transient fallback.
v1 in 0 dc 1.2
r1 in vout 1k
r2 vout 0 5k
c1 vout 0 1p
.control
optran 0 0 0 100n 10u 0
op
let vout_op = v(vout)
print vout_op
.endc
.end
