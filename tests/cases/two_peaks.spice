* Stand-in for tia_core with two peaks, written for the bench tests.
* 1 kOhm in series with two parallel tanks (Q = 2 each), read through a one-pole
* 10 GHz low-pass. Tank a sits at fa with rpa, tank b at fb with rpb; each adds
* about 20 log10((1000 + rp) / 1000) dB of gain at its own resonance.
.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
.param fa=300meg rpa=60 fb=900meg rpb=150
vsense IN F 0
rtie F VSS 1m
fchain VSS n1 vsense 1
rzero n1 n2 1k
rpa n2 n3 {rpa}
lpa n2 n3 {rpa/(4*3.14159265*fa)}
cpa n2 n3 {1/(3.14159265*fa*rpa)}
rpb n3 VSS {rpb}
lpb n3 VSS {rpb/(4*3.14159265*fb)}
cpb n3 VSS {1/(3.14159265*fb*rpb)}
alp %vd(n1 VSS) %vd(OUT VSS) lowpass
.model lowpass s_xfer(gain=1 num_coeff=[1] den_coeff=[1.59155e-11 1] int_ic=[0] denormalized_freq=1)
* D1 and S1 exist only for the benches' starting values.
rd1 D1 VSS 1k
rs1 S1 VSS 1k
.ends tia_core
