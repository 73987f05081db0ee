front_psr: tia_front differential output over a 1 V AC on VDD at 10 MHz, no light

* The dummy filter's capacitor is split between VDD and VSS so that the filtered
* node follows VDD as the main core's output does, and the pair cancels the rest.
.param cpd=1.0p cload=50f

vdd vdd 0 {vdd} ac 1
vss vss 0 0
iin vss in dc 0
.include front_cells.inc
* KLU solves the extracted block's sparse matrix three to five times faster than
* the default solver. Both gave the same figures to five digits on this block's
* extraction (front_op and front_ac at tt, front_tran at ff_fast).
.option klu

.control
ac dec 20 1meg 1g
let psr = db(v(outp) - v(outn))
meas ac psr_10m_db find psr at=10meg
meas ac psr_500m_db find psr at=500meg
.endc
.end
