loop_parts: return ratio of the offset loop, Tian probe on the correction net, no light

* ocl and tia_front are the two parts of tia, joined here through the probe, because
* the correction current is the only net that returns from ocl to tia_front.
* VPROBE runs from the correction net to DF and IPROBE injects into the correction
* net. With A = v(df) in the run with VPROBE driven and E the current through VPROBE
* into DF in the run with IPROBE driven, the return ratio is (1 - A - E) / (A + E).
.param cpd=1.0p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
iin vss in dc 0
xfront vdd vss in outp outn df vbp tia_front
xocl vdd vss outp outn corr vbp ocl
vprobe df corr dc 0 ac 1
iprobe 0 corr dc 0 ac 0
cpd in vss {cpd}
cloadp outp vss {cload}
cloadn outn vss {cload}
.nodeset v(xfront.vb1m)=0.75 v(xfront.vb1d)=0.75 v(in)=0.25 v(xfront.ind)=0.25 v(xfront.fm)=0.25 v(xfront.fd)=0.25
+ v(xfront.g4m)=0.75 v(xfront.g4d)=0.75 v(xfront.outm)=1.1 v(xfront.outd)=1.1 v(df)=1.1 v(xfront.vb2)=0.94
+ v(vbp)=0.63 v(xfront.istg)=0.58
.option klu

.control
ac dec 40 1 100meg
let a = v(df)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 100meg
let e = -i(vprobe)
let t = (1 - ac1.a - e)/(ac1.a + e)
let t_db = db(t)
let t_deg = cph(t)*180/pi
meas ac t0_db find t_db at=10
meas ac fu when t_db=0 fall=1
meas ac phase_fu find t_deg at=fu
let fu_khz = fu/1e3
let pm_deg = 180 + phase_fu
print fu_khz pm_deg
.endc
.end
