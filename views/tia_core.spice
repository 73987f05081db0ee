* tia_core, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
* stage 1
XM1 D1 VB1 IN VSS sg13_lv_nmos w=120u l=0.13u ng=60
XM2 S1 VB2 D1 VSS sg13_lv_nmos w=32u l=0.13u ng=16
XRbleed VDD D1 VSS rppd w=1u l=25u b=0
XR3 VDD S1 VSS rppd w=1u l=23.9u b=0
XRin IN VSS VSS rppd w=2u l=9.3u b=0
* stage 2 and follower
XM3 G4 S1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XR4 VDD G4 VSS rppd w=1u l=6.2u b=0
XM4 OUT G4 F VSS sg13_lv_nmos w=50u l=0.13u ng=25
XR5 VDD OUT VSS rppd w=4u l=6.8u b=0
* feedback network
XR1 IN F VSS rppd w=1u l=9.9u b=0
XC1 IN F cap_cmim w=5u l=6.5u
XR2 F VSS VSS rppd w=2u l=8.9u b=0
XC2 F VSS cap_cmim w=6u l=6u
.ends tia_core
