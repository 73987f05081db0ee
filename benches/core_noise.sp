core_noise: tia_core input-referred noise averaged from 1 MHz to 1 GHz

* The servo, the sink and the bias are the drawn cells of core_cells.inc.
.param cpd=0.5p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss in out vb1 vb2 f g4 tia_core
vstg istg vss 0.6

* PHOTODIODE AND LOAD
iin vss in dc 0 ac 1
cpd in vss {cpd}
cload out vss {cload}

* SUPPORT CELLS
.include core_cells.inc

.control
* AVERAGE INPUT NOISE
* inoise_total is the integral of the input-referred density, so the average
* density over the band is inoise_total / sqrt(f2 - f1). ngspice integrates
* with a first-order rule that reads 2 % high on a flat density at 50 points
* a decade, so 200 points a decade are taken (0.5 %).
noise v(out) iin dec 200 1meg 1g
setplot noise2
let in_avg_pa = inoise_total/sqrt(1g - 1meg)*1e12
print in_avg_pa
.endc
.end
