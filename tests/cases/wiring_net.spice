* a tia_core net in the form Magic's extresist writes it, written for the series resistance tests
.subckt tia_core VDD VSS IN OUT
* IN: the port, a junction 10 ohm away and two pins 20 ohm beyond it, the first taking two device pins
Rw0 IN IN__label0xn1 10
Rw1 IN__label0xn1 IN__label0xt1 20
Rw2 IN__label0xn1 IN__label0xt2 2e1
X0 IN__label0xt1 VB1 d1__a_1_1t0 VSS sg13_lv_nmos w=2u l=0.13u
X1 d1__a_1_1t1 VB1 IN__label0xt1 VSS sg13_lv_nmos w=2u l=0.13u
X2 IN__label0xt2 VSS
+ VSS rppd w=1u l=10u
* OUT: two parallel paths of 30 ohm from the port to one pin
Rw3 OUT OUT__label1xt0 30
Rw4 OUT OUT__label1xt0 0.03k
X3 OUT__label1xt0 VDD VSS rppd w=1u l=10u
Cw0 IN__label0xn1 VSS 1f
Rfloat0 net_1_2 0 1e15
.ends tia_core
