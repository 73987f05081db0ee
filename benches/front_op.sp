front_op: tia_front operating point and supply current, no light

.param cpd=0.5p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
iin vss in dc 0
.include front_cells.inc
* KLU solves the extracted block's sparse matrix three to five times faster than
* the default solver. Both gave the same figures to five digits on this block's
* extraction (front_op and front_ac at tt, front_tran at ff_fast).
.option klu

.control
op
let idd_ma = -i(vdd)*1e3
let in_v = v(in)
let dummy_in_v = v(xdut.ind)
let out_main_v = v(xdut.outm)
let out_dummy_v = v(xdut.outd)
let df_v = v(df)
let df_top_v = v(vdd) - v(df)
let vb1_main_v = v(xdut.vb1m)
let vb1_dummy_v = v(xdut.vb1d)
let vos_mv = (v(outp) - v(outn))*1e3
let outp_v = v(outp)
print idd_ma in_v dummy_in_v out_main_v out_dummy_v df_v df_top_v vb1_main_v vb1_dummy_v vos_mv outp_v
.endc
.end
