* tia_core, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
{%- macro mos(name, d, g, s, b) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev[name].model }} w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} ng={{ dev[name].ng }}
{%- endmacro %}
{%- macro res(name, a, b) %}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} b=0
{%- endmacro %}
{%- macro cap(name, top, bottom) %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ um(dev[name].w) }} l={{ um(dev[name].l) }}
{%- endmacro %}
* stage 1
{{- mos("M1", "D1", "VB1", "IN", "VSS") }}
{{- mos("M2", "S1", "VB2", "D1", "VSS") }}
{{- res("Rbleed", "VDD", "D1") }}
{{- res("R3", "VDD", "S1") }}
{{- res("Rin", "IN", "VSS") }}
* stage 2 and follower
{{- mos("M3", "G4", "S1", "VSS", "VSS") }}
{{- res("R4", "VDD", "G4") }}
{{- mos("M4", "OUT", "G4", "F", "VSS") }}
{{- res("R5", "VDD", "OUT") }}
* feedback network
{{- res("R1", "IN", "F") }}
{{- cap("C1", "IN", "F") }}
{{- res("R2", "F", "VSS") }}
{{- cap("C2", "F", "VSS") }}
.ends tia_core
