* dummy_filter, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt dummy_filter VDD VSS IN OUT
XRF IN OUT VSS rppd w={{ um(dev.RF.w) }} l={{ um(dev.RF.l) }} b=0
XMA OUT VSS VSS VSS sg13_lv_nmos w={{ um(dev.MA.w) }} l={{ um(dev.MA.l) }} ng={{ dev.MA.ng }}
{%- for index in range(1, 11) %}
XCF{{ index }} OUT {{ "VDD" if index <= cell.vdd_units else "VSS" }} cap_cmim w={{ um(dev["CF" ~ index].w) }} l={{ um(dev["CF" ~ index].l) }}
{%- endfor %}
.ends dummy_filter
