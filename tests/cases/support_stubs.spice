* Stand-ins for core_support and bias in the bench tests, written for them: they hold
* every node that the decks name and put nothing on IN, F or OUT.
.subckt core_support VDD VSS IN F G4 VB1 VB2 VBP
rdeg DEG VSS 1k
rsg SG VSS 1k
rvb1 VB1 VSS 1meg
rvb2 VB2 VSS 1meg
rvbp VBP VSS 1meg
.ends core_support
.subckt bias VDD VSS VB1 VB2 VBP ISTG
rvbp VBP VSS 1meg
.ends bias
