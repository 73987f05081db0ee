* tia with its photodiode and output loads, read in by each tia deck. The
* starting values keep both cores off the dead state that only their start-up
* branches leave in a transient, and the loop near its balance.
xdut vdd vss in outp outn tia
cpd in vss {cpd}
cloadp outp vss {cload}
cloadn outn vss {cload}
.nodeset v(xdut.xfront.vb1m)=0.75 v(xdut.xfront.vb1d)=0.75 v(in)=0.25 v(xdut.xfront.ind)=0.25 v(xdut.xfront.fm)=0.25
+ v(xdut.xfront.fd)=0.25 v(xdut.xfront.g4m)=0.75 v(xdut.xfront.g4d)=0.75 v(xdut.xfront.outm)=1.1 v(xdut.xfront.outd)=1.1
+ v(xdut.df)=1.1 v(xdut.xfront.vb2)=0.94 v(xdut.vbp)=0.63 v(xdut.xfront.istg)=0.58
