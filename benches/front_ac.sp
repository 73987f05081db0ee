front_ac: tia_front differential transimpedance, bandwidth, retention and peaking

* Three sweeps in one deck, at Cpd of 0.5, 0.75 and 1.0 pF. bw is the first
* downward crossing above 10 MHz of the level 3 dB under the 10 MHz gain of
* V(OUTP) - V(OUTN), so a later crossing cannot hide a dip.
.param cpd=0.5p cload=50f

vdd vdd 0 {vdd}
vss vss 0 0
iin vss in dc 0 ac 1
.include front_cells.inc
* KLU solves the extracted block's sparse matrix three to five times faster than
* the default solver. Both gave the same figures to five digits on this block's
* extraction (front_op and front_ac at tt, front_tran at ff_fast).
.option klu

.control
ac dec 50 1meg 10g
let zt = db(v(outp) - v(outn))
meas ac zt_05_dbohm find zt at=10meg
let rel = zt - zt_05_dbohm
meas ac bw_05 when rel=-3 fall=1 from=10meg
meas ac peak_05_db max rel from=10meg to=10g
let bw_05_mhz = bw_05/1e6
print bw_05_mhz
set bw_first = $&bw_05

alterparam cpd=0.75p
reset
ac dec 50 1meg 10g
let zt = db(v(outp) - v(outn))
meas ac zt_075_dbohm find zt at=10meg

alterparam cpd=1.0p
reset
ac dec 50 1meg 10g
let zt = db(v(outp) - v(outn))
meas ac zt_10_dbohm find zt at=10meg
let rel = zt - zt_10_dbohm
meas ac bw_10 when rel=-3 fall=1 from=10meg
meas ac peak_10_db max rel from=10meg to=10g
let bw_10_mhz = bw_10/1e6
print bw_10_mhz

let ratio = bw_10/$bw_first
print ratio
.endc
.end
