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
* bias, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt bias VDD VSS VB1 VB2 VBP ISTG
* beta multiplier
XMN1 VN VN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMN2 VPD VN SRS VSS sg13_lv_nmos w=16u l=1u ng=8
XRS SRS VSS VSS rppd w=1u l=30.5u b=0
XMP1 VPD VPD VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XMP2 VN VPD VDD VDD sg13_lv_pmos w=10u l=2u ng=5
* start-up
XMSA Y VSS VDD VDD sg13_lv_pmos w=1.2u l=38u ng=1
XMSB Y VN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMSC VPD Y VSS VSS sg13_lv_nmos w=1.2u l=1.2u ng=1
* outputs for the cores and the stage
XMP3 VBP VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XMN3 VBP VN VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMP4a ISTG VPD VDD VDD sg13_lv_pmos w=20u l=2u ng=10
XMP4b ISTG VPD VDD VDD sg13_lv_pmos w=20u l=2u ng=10
XMP4c ISTG VPD VDD VDD sg13_lv_pmos w=20u l=2u ng=10
XMP4d ISTG VPD VDD VDD sg13_lv_pmos w=20u l=2u ng=10
XMP4e ISTG VPD VDD VDD sg13_lv_pmos w=20u l=2u ng=10
* VB2 chain: M1 follower, level shift, M2 replica with its gate on a divider, filter
XMRB1 VDD VB1 INRB VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMN4 INRB VN VSS VSS sg13_lv_nmos w=8u l=1u ng=4
XMP5 VB2R VPD VDD VDD sg13_lv_pmos w=10u l=2u ng=5
XMRB2 VB2R GM HR VSS sg13_lv_nmos w=4u l=0.13u ng=2
XRH HR INRB VSS rppd w=0.5u l=15.4u b=0
XRDA1 VB2R DA1 VSS rppd w=0.5u l=24.5u b=0
XRDA2 DA1 GM VSS rppd w=0.5u l=24.5u b=0
XRDB1 GM DB1 VSS rppd w=0.5u l=24.5u b=0
XRDB2 DB1 DB2 VSS rppd w=0.5u l=24.5u b=0
XRDB3 DB2 DB3 VSS rppd w=0.5u l=24.5u b=0
XRDB4 DB3 DB4 VSS rppd w=0.5u l=24.5u b=0
XRDB5 DB4 DB5 VSS rppd w=0.5u l=24.5u b=0
XRDB6 DB5 DB6 VSS rppd w=0.5u l=24.5u b=0
XRDB7 DB6 DB7 VSS rppd w=0.5u l=24.5u b=0
XRDB8 DB7 HR VSS rppd w=0.5u l=24.5u b=0
XMPRa P1 VSS VB2R VDD sg13_lv_pmos w=1.2u l=12u ng=1
XMPRb P2 VSS P1 VDD sg13_lv_pmos w=1.2u l=12u ng=1
XMPRc P3 VSS P2 VDD sg13_lv_pmos w=1.2u l=12u ng=1
XMPRd VB2 VSS P3 VDD sg13_lv_pmos w=1.2u l=12u ng=1
.ends bias
* dummy_filter, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt dummy_filter VDD VSS IN OUT
XRF IN OUT VSS rppd w=1u l=49.5u b=0
XMA OUT VSS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XCF1 OUT VDD cap_cmim w=20u l=30u
XCF2 OUT VDD cap_cmim w=20u l=30u
XCF3 OUT VDD cap_cmim w=20u l=30u
XCF4 OUT VDD cap_cmim w=20u l=30u
XCF5 OUT VDD cap_cmim w=20u l=30u
XCF6 OUT VDD cap_cmim w=20u l=30u
XCF7 OUT VSS cap_cmim w=20u l=23.8u
XCF8 OUT VSS cap_cmim w=20u l=23.8u
XCF9 OUT VSS cap_cmim w=20u l=23.8u
XCF10 OUT VSS cap_cmim w=20u l=23.8u
.ends dummy_filter
* dummy_input, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt dummy_input IN VSS
XCDUM IN VSS cap_cmim w=18u l=18.4u
.ends dummy_input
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
* tia_front, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt tia_front VDD VSS IN OUTP OUTN DF VBP
* main core beside IN
XMAIN VDD VSS IN OUTM VB1M VB2 FM G4M tia_core
XSUPM VDD VSS IN FM G4M VB1M VB2 VBP core_support
* dummy core, its input held by CDUM in place of the photodiode
XDUM VDD VSS IND OUTD VB1D VB2 FD G4D tia_core
XSUPD VDD VSS IND FD G4D VB1D VB2 VBP core_support
XIND IND VSS dummy_input
* bias, VB2 follows the main core's VB1
XBIAS VDD VSS VB1M VB2 VBP ISTG bias
* dummy filter and differential stage
XFILT VDD VSS OUTD DF dummy_filter
XSTAGE VDD VSS OUTM DF OUTP OUTN ISTG tia_stage
.ends tia_front
