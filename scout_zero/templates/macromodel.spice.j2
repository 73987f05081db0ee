* zero-pole macromodel, rendered by scout_zero.macromodel
* The amplifier A is an ideal inverting gain{% if wa %} with one pole{% endif %}, M4 a
* transconductor, and every passive is ideal.
.param r1={{ r1 }} c1={{ c1 }} r2={{ r2 }} c2={{ c2 }} r5={{ r5 }} cpd={{ cpd }} a0={{ a0 }} gm4={{ gm4 }}

iin 0 in dc 0 ac 1
cpd in 0 {cpd}

* AMPLIFIER
{%- if wa %}
ea a 0 in 0 {-a0}
rpole a p 1k
cpole p 0 {{ 1 / (wa * 1000) }}
eb oa 0 p 0 1
{%- else %}
eb oa 0 in 0 {-a0}
{%- endif %}

* M4 AND LOAD
g4 0 f oa f {gm4}
g5 out 0 oa f {gm4}
r5 out 0 {r5}

* FEEDBACK NETWORK
r1 in f {r1}
c1 in f {c1}
r2 f 0 {r2}
c2 f 0 {c2}
