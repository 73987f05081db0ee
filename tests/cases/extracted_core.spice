* a few lines in the form Magic writes an extracted tia_core, written for the wiring tests
.subckt tia_core VDD VSS IN OUT VB1 VB2
X0 f__a_1_2t8 g4 OUT__label1xt0 VSS__label5xt14 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
Cw0 IN__label0xn3 VB1__label2xt0 3.5e-16
Cw1 IN__label0xt12 VSS 1.5e-15
Cw2 IN__label0xt12 d1__a_660_614n15 2e-15
Cw3 d1__a_660_614t2 VSS 1f
Cw4 OUT__label1xn0 OUT__label1xt8 5e-16
Cw5 g4 net_3_5_6_88 2.5e-16
Rw0 VB2 VB2__label3xt0 24.3528
.ends tia_core
