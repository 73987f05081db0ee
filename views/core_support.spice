* core_support, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt core_support VDD VSS IN F G4 VB1 VB2 VBP
* servo, out rises while IN sits above F
XMV1 VT VBP VDD VDD sg13_lv_pmos w=1.2u l=4.8u ng=1
XMV2 VA F VT VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMV3 VB IN VT VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMV4 VA VA VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMV5 VB VB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMV6 VC VA VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMV7 VB1 VB VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
XMV8 VC VC VDD VDD sg13_lv_pmos w=1.2u l=2.4u ng=1
XMV9 VB1 VC VDD VDD sg13_lv_pmos w=1.2u l=2.4u ng=1
* start-up, lifts VB1 while G4 is low
XMT1 X G4 VSS VSS sg13_lv_nmos w=1.2u l=0.5u ng=1
XMT2 X VSS VDD VDD sg13_lv_pmos w=1.2u l=38u ng=1
XMT3 Y X VSS VSS sg13_lv_nmos w=1.2u l=0.5u ng=1
XMT4 Y VSS VDD VDD sg13_lv_pmos w=1.2u l=38u ng=1
XMT5 VB1 Y VDD VDD sg13_lv_pmos w=1.2u l=0.5u ng=1
* VB1 and VB2 decoupling
XMD1 VSS VB1 VSS VSS sg13_lv_nmos w=260u l=1u ng=52
XCD1a VB1 VDD cap_cmim w=20u l=40u
XCD1b VB1 VDD cap_cmim w=20u l=40u
XCD1c VB1 VDD cap_cmim w=20u l=40u
XMD2 VSS VB2 VSS VSS sg13_lv_nmos w=20u l=1u ng=4
XCD2 VB2 VDD cap_cmim w=20u l=40u
* photocurrent sink with its reference and integrator
XMR1 VDD VB1 INR VSS sg13_lv_nmos w=24u l=0.13u ng=12
XRR1 INR VSS VSS rppd w=1u l=10.9u b=0
XMK IN SG DEG VSS sg13_lv_nmos w=20u l=0.5u ng=10
XRK DEG VSS VSS rppd w=1u l=3.3u b=0
XMS1 ST VBP VDD VDD sg13_lv_pmos w=1.2u l=31u ng=1
XMS2 SA INR ST VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMS3 SB IN ST VDD sg13_lv_pmos w=2.4u l=0.5u ng=2
XMS4 SA SA VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMS5 SB SB VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
XMS6 SC SA VSS VSS sg13_lv_nmos w=1.2u l=38u ng=1
XMS7 SG SB VSS VSS sg13_lv_nmos w=1.2u l=38u ng=1
XMS8 SC SC VDD VDD sg13_lv_pmos w=1.2u l=2.4u ng=1
XMS9 SG SC VDD VDD sg13_lv_pmos w=1.2u l=2.4u ng=1
XCS SG VSS cap_cmim w=20u l=44u
XMH SG X VSS VSS sg13_lv_nmos w=1.2u l=1.2u ng=1
.ends core_support
