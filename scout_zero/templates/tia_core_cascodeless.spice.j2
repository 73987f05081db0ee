* tia_core without its cascode, an input-stage variant of the study, rendered by scout_zero.variants
* M1's drain is the stage-1 output and R3 carries all of M1's current. D1 is tied
* to S1 so that the benches' stand-ins find the nodes they read. VB2 is unused.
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
{{- mos("M1", "S1", "VB1", "IN", "VSS") }}
{{- res("R3", "VDD", "S1") }}
{{- res("Rin", "IN", "VSS") }}
vtie D1 S1 0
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
