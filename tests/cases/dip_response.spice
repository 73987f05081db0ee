* Stand-in for tia_core with an under-compensated response, written for the bench tests.
* 1 kOhm of transimpedance with a pole at 150 MHz, a zero at 375 MHz and a pole pair
* at 1 GHz with Q = 2. Relative to 10 MHz the gain falls through -3 dB near 199 MHz,
* dips to -4.5 dB, recovers above -3 dB and falls through it again near 1.10 GHz.
* IN is held at ground by vsense, so Cpd does not change the response.
.subckt tia_core VDD VSS IN OUT VB1 VB2 F G4
vsense IN F 0
rtie F VSS 1m
hsense x VSS vsense 1k
adip %vd(x VSS) %vd(OUT VSS) dip
.model dip s_xfer(gain=1 num_coeff=[4.24413e-10 1] den_coeff=[2.68763e-29 1.09765e-19 1.14061e-09 1]
+ int_ic=[0 0 0] denormalized_freq=1)
* D1 and S1 exist only for the benches' starting values.
rd1 D1 VSS 1k
rs1 S1 VSS 1k
.ends tia_core
