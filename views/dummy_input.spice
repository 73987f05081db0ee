* dummy_input, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt dummy_input IN VSS
XCDUM IN VSS cap_cmim w=18u l=18.4u
.ends dummy_input
