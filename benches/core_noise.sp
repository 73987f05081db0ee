core_noise: tia_core input-referred noise averaged from 1 MHz to 1 GHz

* VB1 comes from a behavioural integrator that nulls the DC current in R1.
* It stands in for the servo cell of the full block and is not part of tia_core.
* VB2 is a fixed source until the bias cell exists.
.param cpd=0.5p vb2=1.05 cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
vb2 vb2 vss {vb2}
xdut vdd vss in out vb1 vb2 tia_core

* PHOTODIODE AND LOAD
iin vss in dc 0 ac 1
cpd in vss {cpd}
cload out vss {cload}

* SERVO STAND-IN
* The exponential term lifts VB1 while M4 carries no current, so the dead
* operating point is no solution. The sensing source is noiseless, and the
* 10 MOhm leak is filtered by 10 nF far below the band.
gservo vss vbi in xdut.f 1m
cservo vbi vss 10n
rservo vbi vss 10meg
bstart vss vbi i = 1m*exp((v(out)-v(vdd))/10m)
bvb1 vb1 vss v = v(vdd)/(1+exp(-(v(vbi)-0.6)/0.1))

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
