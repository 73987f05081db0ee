* tia_front with its photodiode and output loads, read in by each front deck. The
* starting values keep both cores off the dead state that only their start-up
* branches leave in a transient.
xdut vdd vss in outp outn df vbp tia_front
cpd in vss {cpd}
cloadp outp vss {cload}
cloadn outn vss {cload}
.nodeset v(xdut.vb1m)=0.75 v(xdut.vb1d)=0.75 v(in)=0.25 v(xdut.ind)=0.25 v(xdut.fm)=0.25 v(xdut.fd)=0.25
+ v(xdut.g4m)=0.75 v(xdut.g4d)=0.75 v(xdut.outm)=1.1 v(xdut.outd)=1.1 v(df)=1.1 v(xdut.vb2)=0.94 v(xdut.vbp)=0.63
+ v(xdut.istg)=0.58
