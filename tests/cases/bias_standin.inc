* Test fixture since the benches dropped it: the model tests compare the solver, whose VB2 is this replica model, with ngspice.
* Bias stand-in for VB2 of the tia_core benches, read in by each deck. A
* replica of M2 at an eighth of its width, at the current density M2 reaches
* at 1.32 V, has its source held drain_h above IN, so its gate, clamped room
* under VDD, is VB2, and M1's drain sits close to drain_h above IN at every
* corner. VB2 is decoupled at 16 kHz, as the bias cell's output will be, so
* neither the replica's noise nor the signal at IN reaches M2's gate. It stands
* in for the bias cell of the full block and is not part of tia_core. The
* values follow the bias choices of design/tia.toml.
.param drain_h=0.19 room=0.1 replica_w=4u replica_ua=14u
vreplica hreplica vss {drain_h}
ereplica sreplica hreplica in vss 1
xreplica greplica greplica sreplica vss sg13_lv_nmos w={replica_w} l=0.13u ng=2
ireplica vdd greplica dc {replica_ua}
bvb2 vb2raw vss v = min(v(greplica), v(vdd) - {room})
rvb2 vb2raw vb2 10k
cvb2 vb2 vss 1n

* Starting values near the live point: without them the operating point can
* settle in a state where the servo has run to its lower end with VB1 at zero.
.nodeset v(vbi)=0.67 v(in)=0.25 v(f)=0.25 v(xdut.d1)=0.45 v(xdut.s1)=0.6 v(out)=1.1
