* The drawn cells around tia_core, read in by each core deck: core_support (servo
* with its start-up, VB1 and VB2 decoupling, photocurrent sink and its
* integrator) and the bias reference. The starting values keep the operating
* point off the dead state that the start-up branch leaves only in a transient.
xsup vdd vss in f g4 vb1 vb2 vbp core_support
xbias vdd vss vb1 vb2 vbp istg bias
.nodeset v(vb1)=0.75 v(in)=0.25 v(f)=0.25 v(xdut.d1)=0.45 v(xdut.s1)=0.6 v(out)=1.1
