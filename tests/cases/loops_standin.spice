* Ideal stand-in for gelroot_loops, so that the loop benches run
* without the PDK. Each break pair closes a loop of ideal transconductors and
* R-C nodes whose gain tests/test_measure.py computes in closed form from the
* values below, so every value stays a plain number.
.subckt gelroot_loops VIN VOUT VREF IBIAS EN VSS X XBUF VREP VREPEA VFB

* REFERENCES
Eone one VSS VREF VSS 1
Vhalf half VSS 0.5
Rin VIN VSS 1e5
Rbias IBIAS VSS 5e4
Ren EN VSS 1e5

* FAST LOOP
* VOUT and VSET steer the X current as the common-gate device does, so the
* loop through X also carries VSET to VOUT.
Ro VOUT one 2e3
Co VOUT VSS 100e-12
G8 half X VOUT VSET 1e-3
Rx X half 20e3
Cx X VSS 50e-15
Rxb XBUF half 1e9
Cxb XBUF VSS 20e-15
Gb vg half XBUF half 0.5e-3
Rg vg half 5e3
Cg vg VSS 0.2e-12
Gp one VOUT vg half 0.5e-3

* ACCURACY LOOP
Rf VFB one 2e3
Cf VFB VSS 20e-15
Ge VSET one VFB one 60e-6
Rs VSET one 10e6
Cs VSET VSS 3e-12

* REPLICA LOOP
* Gr sets the DC gain to exactly 1/3.
Rr VREP one 10e3
Cr VREP VSS 1e-12
Rre VREPEA one 10e3
Cre VREPEA VSS 10e-15
Gw w half VREPEA one 1e-4
Rw w half 10e3
Cw w VSS 1e-12
Gr one VREP w half 6.66666666667e-05

* PROBED INNER NETS
* The loop benches set nodesets on inner nets of the buffer, the FVF, the
* amplifier, the replica and the clamp, and on the clamp's output VCB, so
* the stand-in carries nets of those names, each on a resistor.
Rprobe9 vcb VSS 1e3
xbuffer VSS standin_buffer
xfvf X VSS standin_fvf
xea VSS standin_ea
xreplica VSS standin_replica
xclamp VSS standin_clamp
.ends gelroot_loops

.subckt standin_buffer VSS
Rprobe1 n1 VSS 1e3
Rprobe2 s VSS 1e3
.ends standin_buffer

.subckt standin_fvf X VSS
* A copy of X drives the shelf's R-C, so that the shelf does not load the
* loops and v(xrc)/v(x) is exactly 1/(1 + s Rshelf Cshelf).
Ecopy xcopy VSS X VSS 1
Rshelf xcopy xrc 10e3
Cshelf xrc VSS 10e-12
.ends standin_fvf

.subckt standin_clamp VSS
Rprobe10 d VSS 1e3
Rprobe11 h VSS 1e3
Rprobe12 r VSS 1e3
.ends standin_clamp

.subckt standin_ea VSS
Rprobe4 fa VSS 1e3
Rprobe5 fb VSS 1e3
Rprobe6 tail VSS 1e3
Rprobe7 ma VSS 1e3
.ends standin_ea

.subckt standin_replica VSS
Rprobe8 gate VSS 1e3
Rprobe9 cascode VSS 1e3
Rprobe10 leg VSS 1e3
Rprobe11 leg1 VSS 1e3
Rprobe12 leg2 VSS 1e3
Rprobe13 leg3 VSS 1e3
Rprobe14 leg4 VSS 1e3
Rprobe15 leg5 VSS 1e3
Rprobe16 leg6 VSS 1e3
Rprobe17 leg7 VSS 1e3
.ends standin_replica
