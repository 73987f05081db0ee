* tia_stage, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt tia_stage VDD VSS INP INN OUTP OUTN IREF
* pair, ABBA with a dummy at each end
XMXL VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM5a OUTN INP TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM6a OUTP INN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM6b OUTP INN TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=10
XM5b OUTN INP TAIL VSS sg13_lv_nmos w=20u l=0.13u ng=10
XMXR VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* tail mirror
XM7 TAIL IREF VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24
XM8 IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* loads and band limit
XRL1 VDD OUTN VSS rppd w=6u l=10u b=0
XRL2 VDD OUTP VSS rppd w=6u l=10u b=0
XCL1 OUTN VSS cap_cmim w=10u l=7.6u
XCL2 OUTP VSS cap_cmim w=10u l=7.6u
.ends tia_stage
