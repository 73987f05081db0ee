core_startup: tia_core with its support cells from power-up, VDD ramps of 1 us and 1 ns

* The stage reference of the bias cell (into a 0.6 V termination) and R5's drop,
* which carries M4's current, are read 100 us after each ramp and 10 us before
* that, and compared with their operating-point values by settle.py. A bench
* current ioff into VB1 stands for the servo's input offset of either sign
* (1 nA is about 1 mV at tt), and the sink's integrator starts at the rail that
* sg0 names (0 for VSS, 1 for VDD). VB1 starts at 0 V.
.param cpd=1.0p ioff=0 sg0=0 tramp=1u

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
xdut vdd vss in out vb1 vb2 f g4 tia_core
vstg istg vss 0.6
iin vss in dc 0
cpd in vss {cpd}
ioff vss vb1 dc {ioff}

* SUPPORT CELLS
.include core_cells.inc
.ic v(vb1)=0 v(xsup.sg)={sg0*vdd}

.control
op
let iref_dc = i(vstg)
let m4_dc = v(vdd) - v(out)
print iref_dc m4_dc

tran 20n 100u uic
let drop = v(vdd) - v(out)
meas tran iref_1u find i(vstg) at=100u
meas tran iref_1u_late find i(vstg) at=90u
meas tran m4_1u find drop at=100u
meas tran m4_1u_late find drop at=90u

alterparam tramp=1n
reset
tran 20n 100u uic
let drop = v(vdd) - v(out)
meas tran iref_1n find i(vstg) at=100u
meas tran iref_1n_late find i(vstg) at=90u
meas tran m4_1n find drop at=100u
meas tran m4_1n_late find drop at=90u
.endc
.end
