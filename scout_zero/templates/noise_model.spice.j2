* small-signal noise model of the zero-pole paper's first two stages, rendered by scout_zero.macromodel
* Each channel noise 4kT gamma gm is the noise current of a resistor 1/(gamma gm)
* held at zero volts by a source, copied into the drain node by a CCCS.
.param rf={{ rf }} ct={{ ct }} gm1={{ gm1 }} cgs1={{ cgs1 }} r3={{ r3 }} gm3={{ gm3 }} cgs3={{ cgs3 }} r4={{ r4 }} gamma={{ gamma }}

iin 0 g dc 0 ac 1

* INPUT
rf g 0 {rf}
ct g 0 {ct}
cgs1 g 0 {cgs1}

* M1 AND R3
g1 d1 0 g 0 {gm1}
r3 d1 0 {r3}
rn1 n1 0 {1 / (gamma * gm1)}
vn1 n1 0 0
f1 d1 0 vn1 1

* M3 AND R4
cgs3 d1 0 {cgs3}
g3 d3 0 d1 0 {gm3}
r4 d3 0 {r4}
rn3 n3 0 {1 / (gamma * gm3)}
vn3 n3 0 0
f3 d3 0 vn3 1
