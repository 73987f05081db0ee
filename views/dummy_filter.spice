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
