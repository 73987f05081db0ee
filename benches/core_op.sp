core_op: tia_core operating point and headroom, at an average photocurrent iavg

* The servo, the sink and the bias are the drawn cells of core_cells.inc.
.param cpd=0.5p iavg=0

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss in out vb1 vb2 f g4 tia_core
vstg istg vss 0.6
iin vss in dc {iavg}
cpd in vss {cpd}

* SUPPORT CELLS
.include core_cells.inc

.control
op
let idd_ma = (-i(vdd) - i(vstg))*1e3
let f_in_mv = (v(f) - v(in))*1e3
let in_v = v(in)
let d1_in_v = v(xdut.d1) - v(in)
let s1_v = v(xdut.s1)
let r3_drop_v = v(vdd) - v(xdut.s1)
let r4_drop_v = v(vdd) - v(g4)
let r5_drop_mv = (v(vdd) - v(out))*1e3
let out_v = v(out)
let vb1_v = v(vb1)
let vb1_top_v = v(vdd) - v(vb1)
let sink_vds_v = v(in) - v(xsup.deg)
let vb2_v = v(vb2)
let istage_ua = i(vstg)*1e6
print idd_ma f_in_mv in_v d1_in_v s1_v r3_drop_v r4_drop_v r5_drop_mv out_v vb1_v vb1_top_v sink_vds_v vb2_v istage_ua
.endc
.end
