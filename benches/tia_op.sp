op: tia operating point and supply current, no light, offset loop closed

.param cpd=0.5p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
iin vss in dc 0
.include tia_cells.inc
* KLU as in the front decks: the same figures, three to five times faster.
.option klu

.control
op
let idd_ma = -i(vdd)*1e3
let in_v = v(in)
let out_main_v = v(xdut.xfront.outm)
let out_dummy_v = v(xdut.xfront.outd)
let df_v = v(xdut.df)
let df_top_mv = (v(vdd) - v(xdut.df))*1e3
let vos_mv = (v(outp) - v(outn))*1e3
let outp_v = v(outp)
let outn_v = v(outn)
let m1_vds_mv = (v(xdut.xfront.xmain.d1) - v(in))*1e3
let m2_vds_mv = (v(xdut.xfront.xmain.s1) - v(xdut.xfront.xmain.d1))*1e3
print idd_ma in_v out_main_v out_dummy_v df_v df_top_mv vos_mv outp_v outn_v m1_vds_mv m2_vds_mv
.endc
.end
