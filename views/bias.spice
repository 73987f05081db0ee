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
