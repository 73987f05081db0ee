* Stand-in for tia_core that is a lone 1 kOhm resistor from IN to VSS, written for the noise bench test.
* OUT follows IN through a noiseless buffer, so the input-referred noise is that of the resistor alone.
.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
rlone IN VSS 1k
vtie F IN 0
ebuffer OUT VSS IN VSS 1
* D1 and S1 exist only for the benches' starting values.
rd1 D1 VSS 1k
rs1 S1 VSS 1k
.ends tia_core
