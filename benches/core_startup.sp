core_startup: tia_core power-up with the servo stand-in starting from VB1 = 0

* VDD ramps in 1 us with no light, and VB2 comes from the bias stand-in.
* The servo's integrator starts at the bottom of its range and carries an
* input offset vos of either sign.
* Without the start-up term the core stays in its dead state (M1 off,
* M4 off, OUT at VDD, IN = F = 0), which the servo alone takes as settled.
.param cpd=1.0p vos=5m

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
xdut vdd vss in out vb1 vb2 tia_core
iin vss in dc 0
cpd in vss {cpd}

* SERVO AND BIAS STAND-INS
.include servo_standin.inc
.include bias_standin.inc
vos fos xdut.f {vos}
goffset vss vbi fos xdut.f 1m
.ic v(vbi)=-1

.control
tran 10n 100u uic
meas tran out_end find v(out) at=100u
meas tran vdd_end find v(vdd) at=100u
let r5_drop_mv = (vdd_end - out_end)*1e3
print r5_drop_mv
.endc
.end
