* Test fixture since the benches dropped it: the model tests compare the solver and the small-signal model, which hold VB1 at AC ground, with this ideal servo.
* Servo stand-in for the tia_core benches, read in by each deck.
* A behavioural integrator senses V(IN) - V(F) and drives VB1, softly
* clamped between VSS and VDD, so that no DC current flows in R1. It stands
* in for the servo cell of the full block and is not part of tia_core.
* The exponential term lifts VB1 while M4 carries no current (OUT within a
* few tens of mV of VDD), so the dead state with M1 and M4 off is no
* solution. At the live point it injects picoamperes. The 10 MOhm leak is
* filtered by 10 nF far below every band of interest.
gservo vss vbi in f 1m
cservo vbi vss 10n
rservo vbi vss 10meg
bstart vss vbi i = 1m*exp((v(out)-v(vdd))/10m)
bvb1 vb1 vss v = v(vdd)/(1+exp(-(v(vbi)-0.6)/0.1))
