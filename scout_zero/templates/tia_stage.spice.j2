* tia_stage, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt tia_stage VDD VSS INP INN OUTP OUTN IREF
{%- macro mos(name, d, g, s, b) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev[name].model }} w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} ng={{ dev[name].ng }}
{%- endmacro %}
{%- macro res(name, a, b) %}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} b=0
{%- endmacro %}
{%- macro cap(name, top, bottom) %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ um(dev[name].w) }} l={{ um(dev[name].l) }}
{%- endmacro %}
* pair, ABBA with a dummy at each end
{{- mos("MXL", "VSS", "VSS", "VSS", "VSS") }}
{{- mos("M5a", "OUTN", "INP", "TAIL", "VSS") }}
{{- mos("M6a", "OUTP", "INN", "TAIL", "VSS") }}
{{- mos("M6b", "OUTP", "INN", "TAIL", "VSS") }}
{{- mos("M5b", "OUTN", "INP", "TAIL", "VSS") }}
{{- mos("MXR", "VSS", "VSS", "VSS", "VSS") }}
* tail mirror
{{- mos("M7", "TAIL", "IREF", "VSS", "VSS") }}
{{- mos("M8", "IREF", "IREF", "VSS", "VSS") }}
* loads and band limit
{{- res("RL1", "VDD", "OUTN") }}
{{- res("RL2", "VDD", "OUTP") }}
{{- cap("CL1", "OUTN", "VSS") }}
{{- cap("CL2", "OUTP", "VSS") }}
.ends tia_stage
