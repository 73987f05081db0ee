core_psr: tia_core supply gain, OUT over a 1 V AC on VDD at 10 MHz, no light

* The core's own supply gain must lie between 0 and 1, so that the dummy filter's
* split capacitor can match it. The phase tells the sign: a gain in phase with VDD
* reads positive.
.param cpd=1.0p cload=50f

vdd vdd 0 {vdd} ac 1
vss vss 0 0
xdut vdd vss in out vb1 vb2 f g4 tia_core
vstg istg vss 0.6
iin vss in dc 0
cpd in vss {cpd}
cload out vss {cload}

* SUPPORT CELLS
.include core_cells.inc

.control
ac dec 20 1meg 100meg
let gain = real(v(out))
meas ac supply_gain find gain at=10meg
.endc
.end
