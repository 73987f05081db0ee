* core_support, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt core_support VDD VSS IN F G4 VB1 VB2 VBP
{%- macro mos(name, d, g, s, b) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev[name].model }} w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} ng={{ dev[name].ng }}
{%- endmacro %}
{%- macro res(name, a, b) %}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} b=0
{%- endmacro %}
{%- macro cap(name, top, bottom) %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ um(dev[name].w) }} l={{ um(dev[name].l) }}
{%- endmacro %}
* servo, out rises while IN sits above F
{{- mos("MV1", "VT", "VBP", "VDD", "VDD") }}
{{- mos("MV2", "VA", "F", "VT", "VDD") }}
{{- mos("MV3", "VB", "IN", "VT", "VDD") }}
{{- mos("MV4", "VA", "VA", "VSS", "VSS") }}
{{- mos("MV5", "VB", "VB", "VSS", "VSS") }}
{{- mos("MV6", "VC", "VA", "VSS", "VSS") }}
{{- mos("MV7", "VB1", "VB", "VSS", "VSS") }}
{{- mos("MV8", "VC", "VC", "VDD", "VDD") }}
{{- mos("MV9", "VB1", "VC", "VDD", "VDD") }}
* start-up, lifts VB1 while G4 is low
{{- mos("MT1", "X", "G4", "VSS", "VSS") }}
{{- mos("MT2", "X", "VSS", "VDD", "VDD") }}
{{- mos("MT3", "Y", "X", "VSS", "VSS") }}
{{- mos("MT4", "Y", "VSS", "VDD", "VDD") }}
{{- mos("MT5", "VB1", "Y", "VDD", "VDD") }}
* VB1 and VB2 decoupling
{{- mos("MD1", "VSS", "VB1", "VSS", "VSS") }}
{{- cap("CD1a", "VB1", "VDD") }}
{{- cap("CD1b", "VB1", "VDD") }}
{{- cap("CD1c", "VB1", "VDD") }}
{{- mos("MD2", "VSS", "VB2", "VSS", "VSS") }}
{{- cap("CD2", "VB2", "VDD") }}
* photocurrent sink with its reference and integrator
{{- mos("MR1", "VDD", "VB1", "INR", "VSS") }}
{{- res("RR1", "INR", "VSS") }}
{{- mos("MK", "IN", "SG", "DEG", "VSS") }}
{{- res("RK", "DEG", "VSS") }}
{{- mos("MS1", "ST", "VBP", "VDD", "VDD") }}
{{- mos("MS2", "SA", "INR", "ST", "VDD") }}
{{- mos("MS3", "SB", "IN", "ST", "VDD") }}
{{- mos("MS4", "SA", "SA", "VSS", "VSS") }}
{{- mos("MS5", "SB", "SB", "VSS", "VSS") }}
{{- mos("MS6", "SC", "SA", "VSS", "VSS") }}
{{- mos("MS7", "SG", "SB", "VSS", "VSS") }}
{{- mos("MS8", "SC", "SC", "VDD", "VDD") }}
{{- mos("MS9", "SG", "SC", "VDD", "VDD") }}
{{- cap("CS", "SG", "VSS") }}
{{- mos("MH", "SG", "X", "VSS", "VSS") }}
.ends core_support
