front_tran: tia_front from its operating point with no light, kicked by a step on VDD

* A linear analysis cannot show an oscillation of the dummy core, whose input holds
* only CDUM. A 10 mV step on VDD at 10 ns kicks both cores at once, and the outputs
* of both cores and of the pair must then settle: the figure is the largest
* peak-to-peak swing of the three over the last 50 ns of 200 ns.
.param cpd=0.5p cload=50f

vdd vdd 0 pulse({vdd} {vdd + 0.01} 10n 0.1n 0.1n 1 2)
vss vss 0 0
iin vss in dc 0
.include front_cells.inc
* KLU solves the extracted block's sparse matrix three to five times faster than
* the default solver. Both gave the same figures to five digits on this block's
* extraction (front_op and front_ac at tt, front_tran at ff_fast).
.option klu

.control
tran 0.1n 200n
let diff = v(outp) - v(outn)
meas tran out_pp pp diff from=150n to=200n
meas tran main_pp pp v(xdut.outm) from=150n to=200n
meas tran dummy_pp pp v(xdut.outd) from=150n to=200n
let swing_mv = max(out_pp, max(main_pp, dummy_pp))*1e3
print swing_mv
.endc
.end
