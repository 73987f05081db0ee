loop_tian: offset loop of tia_front and ocl on the schematic, Tian return ratio at DF and the closed loop's lower corner

* VPROBE sits between DF and ocl's OUT (BACK), positive at DF, and IPROBE injects
* into DF. With v = v(df) and i = i(vprobe), from DF into BACK, in the run with
* VPROBE driven (1) and the run with IPROBE driven (2), the return ratio is
* T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), positive at DC for negative feedback.
.param cpd=1.0p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
iin vss in dc 0 ac 0
xdut vdd vss in outp outn df vbp tia_front
xocl vdd vss outp outn back vbp ocl
vprobe df back dc 0 ac 1
iprobe 0 df dc 0 ac 0
cpd in vss {cpd}
cloadp outp vss {cload}
cloadn outn vss {cload}

* Starting values near the live point keep both cores off the dead state of their start-up branches.
.nodeset v(xdut.vb1m)=0.75 v(xdut.vb1d)=0.75 v(in)=0.25 v(xdut.ind)=0.25 v(xdut.fm)=0.25 v(xdut.fd)=0.25
+ v(xdut.g4m)=0.75 v(xdut.g4d)=0.75 v(xdut.outm)=1.1 v(xdut.outd)=1.1 v(df)=1.1 v(xdut.vb2)=0.94
+ v(vbp)=0.63 v(xdut.istg)=0.58
.option klu

.control
* RETURN RATIO
ac dec 50 1 100meg
let v1 = v(df)
let i1 = i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1 100meg
let t = -1/(1 - 1/(2*(ac1.i1*v(df) - ac1.v1*i(vprobe)) + ac1.v1 + i(vprobe)))
let t_db = db(t)
let t_deg = cph(t)*180/pi
meas ac t0_db find t_db at=10
meas ac t0_deg find t_deg at=10
meas ac fu when t_db=0 fall=1
meas ac phase_fu find t_deg at=fu
let fu_khz = fu/1e3
let pm_deg = 180 + phase_fu
print fu_khz pm_deg

* CLOSED LOOP
alter @iprobe[acmag] = 0
alter @iin[acmag] = 1
ac dec 50 1 100meg
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=10meg
let rel = zt - zt_dbohm
meas ac f_low when rel=-3 rise=last from=1 to=10meg
let f_low_khz = f_low/1e3
print f_low_khz
.endc
.end
