* bias, rendered by scout_zero.netlist from design/tia.sizes.toml
.subckt bias VDD VSS VB1 VB2 VBP ISTG
{%- macro mos(name, d, g, s, b) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev[name].model }} w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} ng={{ dev[name].ng }}
{%- endmacro %}
{%- macro res(name, a, b) %}
X{{ name }} {{ a }} {{ b }} VSS rppd w={{ um(dev[name].w) }} l={{ um(dev[name].l) }} b=0
{%- endmacro %}
{%- macro cap(name, top, bottom) %}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ um(dev[name].w) }} l={{ um(dev[name].l) }}
{%- endmacro %}
* beta multiplier
{{- mos("MN1", "VN", "VN", "VSS", "VSS") }}
{{- mos("MN2", "VPD", "VN", "SRS", "VSS") }}
{{- res("RS", "SRS", "VSS") }}
{{- mos("MP1", "VPD", "VPD", "VDD", "VDD") }}
{{- mos("MP2", "VN", "VPD", "VDD", "VDD") }}
* start-up
{{- mos("MSA", "Y", "VSS", "VDD", "VDD") }}
{{- mos("MSB", "Y", "VN", "VSS", "VSS") }}
{{- mos("MSC", "VPD", "Y", "VSS", "VSS") }}
* outputs for the cores and the stage
{{- mos("MP3", "VBP", "VBP", "VDD", "VDD") }}
{{- mos("MN3", "VBP", "VN", "VSS", "VSS") }}
{{- mos("MP4a", "ISTG", "VPD", "VDD", "VDD") }}
{{- mos("MP4b", "ISTG", "VPD", "VDD", "VDD") }}
{{- mos("MP4c", "ISTG", "VPD", "VDD", "VDD") }}
{{- mos("MP4d", "ISTG", "VPD", "VDD", "VDD") }}
{{- mos("MP4e", "ISTG", "VPD", "VDD", "VDD") }}
* VB2 chain: M1 follower, level shift, M2 replica with its gate on a divider, filter
{{- mos("MRB1", "VDD", "VB1", "INRB", "VSS") }}
{{- mos("MN4", "INRB", "VN", "VSS", "VSS") }}
{{- mos("MP5", "VB2R", "VPD", "VDD", "VDD") }}
{{- mos("MRB2", "VB2R", "GM", "HR", "VSS") }}
{{- res("RH", "HR", "INRB") }}
{%- set upper, lower = divider %}
{%- for index in range(1, upper + 1) %}
{{- res("RDA" ~ index, "VB2R" if index == 1 else "DA" ~ (index - 1), "GM" if index == upper else "DA" ~ index) }}
{%- endfor %}
{%- for index in range(1, lower + 1) %}
{{- res("RDB" ~ index, "GM" if index == 1 else "DB" ~ (index - 1), "HR" if index == lower else "DB" ~ index) }}
{%- endfor %}
{{- mos("MPRa", "P1", "VSS", "VB2R", "VDD") }}
{{- mos("MPRb", "P2", "VSS", "P1", "VDD") }}
{{- mos("MPRc", "P3", "VSS", "P2", "VDD") }}
{{- mos("MPRd", "VB2", "VSS", "P3", "VDD") }}
.ends bias
