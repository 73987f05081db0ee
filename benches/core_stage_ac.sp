core_stage_ac: extracted tia_core with the differential stage behind it, Cpd of 0.5 and 1.0 pF

* The stage is the cell tia_stage, simulated as its schematic until tia_front is
* laid out. Its tail reference comes from the bias cell. Its other
* input is OUT through a 100 kHz low-pass, which stands in for the dummy core's
* filtered output; the corner sits well under 10 MHz so the 10 MHz reference of
* the measures is not lifted by the filter. The servo, the sink and the bias are
* the drawn cells of core_cells.inc.
.param cpd=0.5p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
xdut vdd vss in out vb1 vb2 f g4 tia_core

* PHOTODIODE
iin vss in dc 0 ac 1
cpd in vss {cpd}

* DIFFERENTIAL STAGE AND ITS LOADS
xstage vdd vss out outf outp outn istg tia_stage
rfilter out outf 16k
cfilter outf vss 100p
cloadp outp vss {cload}
cloadn outn vss {cload}

* SUPPORT CELLS
.include core_cells.inc

.control
* BANDWIDTH DEFINITION
* bw is the first downward crossing above 10 MHz of the level 3 dB under the
* 10 MHz gain of V(OUTP) - V(OUTN).
ac dec 100 100k 20g
let zt = db(v(outp) - v(outn))
meas ac zt_05_dbohm find zt at=10meg
let rel = zt - zt_05_dbohm
meas ac bw_05 when rel=-3 fall=1 from=10meg
meas ac peak_05_db max rel from=10meg to=20g
let bw_05_mhz = bw_05/1e6
print bw_05_mhz
set bw_first = $&bw_05

alterparam cpd=1.0p
reset
ac dec 100 100k 20g
let zt = db(v(outp) - v(outn))
meas ac zt_10_dbohm find zt at=10meg
let rel = zt - zt_10_dbohm
meas ac bw_10 when rel=-3 fall=1 from=10meg
meas ac peak_10_db max rel from=10meg to=20g
let bw_10_mhz = bw_10/1e6
print bw_10_mhz

let ratio = bw_10/$bw_first
print ratio
.endc
.end
