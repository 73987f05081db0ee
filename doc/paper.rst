Equations of the zero-pole paper
================================

``scout_zero.paper`` holds the equations of "1-Gb/s zero-pole cancellation CMOS transimpedance amplifier for Gigabit Ethernet applications" (sections 2 and 3) as functions in SI units. The macromodel check and the sizing code call them, and ``scout-zero paper`` prints Q, the cancelling C2 and the sensitivity from the command line.

.. list-table::
   :header-rows: 1

   * - function
     - paper
     - note
   * - ``gain``
     - equation (3)
     - gm1 is read as gm1 + gmb1, because our M1 is a common-gate input
   * - ``miller``
     - equations (4) to (7)
     - Reff1, Ceff1, Reff2, Ceff2
   * - ``transfer``
     - equation (8)
     - A constant or A0 / (1 + s / wa); with gm4 the middle form, without it the last
   * - ``cancelling_c2``, ``flat_gain``
     - equations (9) and (10)
     -
   * - ``feedback_resistance``, ``feedback_capacitance``
     - definitions (11) and (12)
     -
   * - ``noise_density``, ``noise_integral``
     - equations (18) and (19)
     - (19) in closed form between f1 and f2
   * - ``ber``, ``q_for_ber``
     - equation (20)
     - two forms, solved by bisection
   * - ``sensitivity``
     - equation (21)
     - responsivity as an input, 0.04 A/W in section 3.3

Every function refuses a value outside its domain, such as a negative resistance or capacitance, a BER outside 0 to 0.5 or a band whose upper edge is not above its lower one.

Reading the text
----------------

The reference is a text extraction, and a few places read oddly. We keep the copy as it is and note here how the code reads them.

- The sentence before equation (4) cites "Eqs. (2) to (5)" for the Miller equivalents, which are equations (4) to (7).
- Equation (8) carries a minus sign. Its magnitude is what the checks compare. The Miller terms follow from the same A, so a one-pole A enters Reff1 and Ceff1 as well as the gain.
- "Substituting Eq. (10) into Eq. (9)" reads the other way round: C2 from (9) put into (8) gives (10).
- Equations (13) and (15) multiply by gm3 squared and gm1 squared where an input-referred voltage divides by them. Equation (18), which the code uses, divides, and its units agree.
- Equation (18) adds the Ct and Cgs1 terms in power, although both load the same input node and their currents add as admittances. The difference is the cross term 2 w^2 Ct Cgs1.

Q and the bit-error rate
------------------------

At a BER of 1e-9, equation (20) as printed, (1/sqrt(2 pi)) exp(-Q^2/2) (1 - 1/Q^2), gives Q = 6.2895. The usual form with a 1/Q factor, (1/(Q sqrt(2 pi))) exp(-Q^2/2), gives Q = 6.0020, which is the paper's Q = 6. ``scout-zero paper q`` prints both beside 6 and names each form. Neither is a pass mark anywhere. The printed form peaks at Q = sqrt(2) with a BER of 0.0734, so a larger BER has no Q in that form and is refused.

Checks against ngspice
----------------------

Each check lives in tests/test_paper.py. The figures below come from the functions at commit a78832a, run by hand with the same values as the tests.

Noise. The template noise_model.spice.j2 builds the paper's first two stages from the same sources: Rf, R3 and R4 as noisy resistors, each channel noise 4kT gamma gm as the noise current of a resistor 1/(gamma gm) copied into its drain node, and Ct, Cgs1 and Cgs3 as capacitors. ngspice's .noise integrates the input-referred density from 1 MHz to 1 GHz at 200 points a decade. The point is Rf = 13.3 kOhm, Ct = 18.1 fF, gm1 = 2 mS, Cgs1 = 100 fF, R3 = 2 kOhm, gm3 = 5 mS, Cgs3 = 10 fF, R4 = 2 kOhm, gamma = 1. The limit is 25 % on the integral.

.. list-table::
   :header-rows: 1

   * - figure
     - equation (19)
     - ngspice
     - error
   * - integral, 1 MHz to 1 GHz
     - 2.744e-15 A^2
     - 3.284e-15 A^2
     - -16.4 %
   * - average density
     - 1.657 pA/rtHz
     - 1.813 pA/rtHz
     - -8.6 %

The gap is the cross term that equation (18) drops. With Ct and Cgs1 merged into one capacitance the equation reads 3.249e-15 A^2, 1.1 % under ngspice, which the test holds to 3 %.

Transfer function. The template macromodel.spice.j2 holds the paper's Fig. 3 with an inverting one-pole A, M4 as a transconductor and ideal passives. At R1 = 10 kOhm, R2 = 3.3 kOhm, C1 = 20 fF, Cpd = 1 pF, A0 = 30 with its pole at 1.5 GHz, R5 = 500 Ohm, 1/gm4 = 1 % of Reff2 and C2 = 190.62 fF from equation (9), equation (8) gives a bandwidth of 2.653 GHz and ngspice about 2.72 GHz. The largest magnitude error up to twice the bandwidth is -3.08 %, at 5.25 GHz, against a limit of 5 %. At 10 MHz the two read 1931.1 and 1966.0 Ohm.

The error grows with frequency, because equation (8) drops terms in 1/A and |A| falls above its pole. With the pole at 3 GHz the same comparison reaches -5.36 % at 9.77 GHz, just under twice the 4.94 GHz bandwidth.
