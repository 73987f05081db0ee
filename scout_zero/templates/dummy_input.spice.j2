* dummy_input, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt dummy_input IN VSS
XCDUM IN VSS cap_cmim w={{ um(dev.CDUM.w) }} l={{ um(dev.CDUM.l) }}
.ends dummy_input
