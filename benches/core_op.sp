core_op: tia_core operating point and headroom at zero photocurrent

* VB1 comes from the servo stand-in in servo_standin.inc, a behavioural
* integrator that nulls the DC current in R1. VB2 comes from the bias
* stand-in in bias_standin.inc.
.param cpd=0.5p

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss in out vb1 vb2 tia_core
iin vss in dc 0
cpd in vss {cpd}

* SERVO AND BIAS STAND-INS
.include servo_standin.inc
.include bias_standin.inc

.control
op
let idd_ma = -i(vdd)*1e3
let f_in_mv = (v(xdut.f) - v(in))*1e3
let in_v = v(in)
let d1_in_v = v(xdut.d1) - v(in)
let s1_v = v(xdut.s1)
let r3_drop_v = v(vdd) - v(xdut.s1)
let r4_drop_v = v(vdd) - v(xdut.g4)
let r5_drop_mv = (v(vdd) - v(out))*1e3
let out_v = v(out)
let vb1_v = v(vb1)
let vb1_top_v = v(vdd) - v(vb1)
print idd_ma f_in_mv in_v d1_in_v s1_v r3_drop_v r4_drop_v r5_drop_mv out_v vb1_v vb1_top_v
.endc
.end
