"""Equations of the zero-pole paper (sections 2 and 3) as functions, SI units throughout."""

import math

from scipy.integrate import quad
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM = 300.15  # K


class PaperError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PaperError(f"{name} = {value!r} is not a finite number")
        if value <= 0:
            raise PaperError(f"{name} = {value:g} must be above zero")


def _not_negative(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PaperError(f"{name} = {value!r} is not a finite number")
        if value < 0:
            raise PaperError(f"{name} = {value:g} must not be negative")


# GAIN AND MILLER EQUIVALENTS
def gain(gm1, r3, gm3, r4, gmb1=0.0):
    """Equation (3). With the common-gate input, gm1 is read as gm1 + gmb1."""
    _positive(gm1=gm1, r3=r3, gm3=gm3, r4=r4)
    _not_negative(gmb1=gmb1)
    return (gm1 + gmb1) * r3 * gm3 * r4


def miller(r1, c1, r2, c2, a):
    """Equations (4) to (7): Reff1, Ceff1, Reff2, Ceff2."""
    _positive(r1=r1, r2=r2, a=a)
    _not_negative(c1=c1, c2=c2)
    return r1 / (1 + a), (1 + a) * c1, r1 * r2 / (r1 + r2), c1 + c2


def amplifier(s, a0, wa=None):
    """A constant gain, or one pole A0 / (1 + s / wa)."""
    _positive(a0=a0)
    if wa is None:
        return a0
    _positive(wa=wa)
    return a0 / (1 + s / wa)


def transfer(s, r1, c1, r2, c2, r5, cpd, a0, wa=None, gm4=None):
    """Equation (8), Vout / Ipd at a complex frequency s in rad/s.

    With gm4 given, the middle form R5 / (1/gm4 + Reff2 || Ceff2); without it,
    the last form, where M4 is an ideal buffer. A one-pole A enters the Miller
    terms as well, since they follow from the same gain.
    """
    _positive(r1=r1, r2=r2, r5=r5)
    _not_negative(c1=c1, c2=c2, cpd=cpd)
    a = amplifier(s, a0, wa)
    reff1 = r1 / (1 + a)
    ceff1 = (1 + a) * c1
    reff2 = r1 * r2 / (r1 + r2)
    ceff2 = c1 + c2
    front = reff1 / (1 + s * reff1 * (ceff1 + cpd))
    if gm4 is None:
        back = r5 * (1 + s * reff2 * ceff2) / reff2
    else:
        _positive(gm4=gm4)
        back = r5 / (1 / gm4 + reff2 / (1 + s * reff2 * ceff2))
    return -front * a * back


def cancelling_c2(r1, r2, c1, cpd, a):
    """Equation (9): the C2 that puts the feedback zero on the input pole."""
    _positive(r1=r1, r2=r2, a=a)
    _not_negative(c1=c1, cpd=cpd)
    return r1 / r2 * c1 + (1 + r1 / r2) * cpd / (1 + a)


def flat_gain(a, r5, r1, r2):
    """Equation (10), the magnitude of H once C2 meets equation (9)."""
    _positive(a=a, r5=r5, r1=r1, r2=r2)
    return a / (1 + a) * r5 * (1 + r1 / r2)


def bandwidth(r1, c1, r2, c2, r5, cpd, a0, wa=None, gm4=None, low=10e6, high=100e9):
    """The first frequency above low where |H| falls 3 dB under its value at low, in Hz."""
    _positive(low=low, high=high)
    if high <= low:
        raise PaperError(f"the search band {low:g} to {high:g} Hz is empty")
    arguments = dict(r1=r1, c1=c1, r2=r2, c2=c2, r5=r5, cpd=cpd, a0=a0, wa=wa, gm4=gm4)
    reference = abs(transfer(2j * math.pi * low, **arguments))
    target = reference / math.sqrt(2)
    steps = 4000
    previous = low
    for index in range(1, steps + 1):
        frequency = low * (high / low) ** (index / steps)
        if abs(transfer(2j * math.pi * frequency, **arguments)) < target:
            return brentq(lambda f: abs(transfer(2j * math.pi * f, **arguments)) - target, previous, frequency, xtol=1e-6 * frequency)
        previous = frequency
    raise PaperError(f"|H| does not fall 3 dB below its {low:g} Hz value by {high:g} Hz")


# NOISE
def feedback_resistance(r1, r2):
    """Definition (11)."""
    _positive(r1=r1, r2=r2)
    return r1 + r2


def feedback_capacitance(c1, c2):
    """Definition (12), C1 in series with C2."""
    _positive(c1=c1, c2=c2)
    return c1 * c2 / (c1 + c2)


def noise_terms(rf, ct, gm1, cgs1, r3, gm3, cgs3, r4, gamma=1.0, ig1=0.0, ig3=0.0, temp=ROOM):
    """Equation (18) as S(w) = s0 + s2 w^2 + s4 w^4, in A^2/Hz."""
    _positive(rf=rf, gm1=gm1, r3=r3, gm3=gm3, r4=r4, gamma=gamma, temp=temp)
    _not_negative(ct=ct, cgs1=cgs1, cgs3=cgs3, ig1=ig1, ig3=ig3)
    kt4 = 4 * BOLTZMANN * temp
    second = kt4 * gamma * gm3 + kt4 / r4
    drain = kt4 * gamma * gm1 + kt4 / r3 + 2 * CHARGE * ig3 + second / (gm3 * r3) ** 2
    drain_w2 = second * cgs3**2 / gm3**2
    load = 1 / rf**2
    load_w2 = ct**2 + cgs1**2
    s0 = kt4 / rf + 2 * CHARGE * ig1 + load * drain / gm1**2
    s2 = (load * drain_w2 + load_w2 * drain) / gm1**2
    s4 = load_w2 * drain_w2 / gm1**2
    return s0, s2, s4


def noise_density(frequency, **circuit):
    """Equation (18) at a frequency in Hz, in A^2/Hz."""
    _not_negative(frequency=frequency)
    s0, s2, s4 = noise_terms(**circuit)
    w = 2 * math.pi * frequency
    return s0 + s2 * w**2 + s4 * w**4


def noise_integral(f1, f2, **circuit):
    """Equation (19), the integral of (18) from f1 to f2, in A^2."""
    _not_negative(f1=f1)
    _positive(f2=f2)
    if f2 <= f1:
        raise PaperError(f"the band {f1:g} to {f2:g} Hz needs f2 above f1")
    s0, s2, s4 = noise_terms(**circuit)
    k = 2 * math.pi
    return s0 * (f2 - f1) + s2 * k**2 * (f2**3 - f1**3) / 3 + s4 * k**4 * (f2**5 - f1**5) / 5


def noise_integral_numeric(f1, f2, **circuit):
    """Equation (19) by quadrature, a check on the closed form."""
    if f2 <= f1:
        raise PaperError(f"the band {f1:g} to {f2:g} Hz needs f2 above f1")
    value, _ = quad(lambda f: noise_density(f, **circuit), f1, f2, limit=200)
    return value


def average_density(f1, f2, **circuit):
    """sqrt of (19) over the band, in A/rtHz."""
    return math.sqrt(noise_integral(f1, f2, **circuit) / (f2 - f1))


# BIT-ERROR RATE AND SENSITIVITY
FORMS = {
    "printed": "(1/sqrt(2 pi)) exp(-Q^2/2) (1 - 1/Q^2), equation (20) as printed",
    "one_over_q": "(1/(Q sqrt(2 pi))) exp(-Q^2/2), the usual form with a 1/Q factor",
}


def log_ber(q, form="printed"):
    """The natural log of equation (20), which stays finite where the rate underflows."""
    _positive(q=q)
    if form == "printed":
        if q <= 1:
            raise PaperError(f"the printed form of equation (20) is not positive at Q = {q:g}")
        return -q * q / 2 + math.log(1 - 1 / q**2) - 0.5 * math.log(2 * math.pi)
    if form == "one_over_q":
        return -q * q / 2 - math.log(q) - 0.5 * math.log(2 * math.pi)
    raise PaperError(f"unknown form {form!r} of equation (20)")


def ber(q, form="printed"):
    """Equation (20) in either form."""
    return math.exp(log_ber(q, form))


def q_for_ber(rate, form="printed"):
    """Q for a bit-error rate, by bisection on the falling branch of (20)."""
    if isinstance(rate, bool) or not isinstance(rate, (int, float)) or not math.isfinite(rate):
        raise PaperError(f"BER = {rate!r} is not a finite number")
    if not 0 < rate < 0.5:
        raise PaperError(f"BER = {rate:g} is outside 0 to 0.5")
    # the printed form peaks at Q = sqrt(2) and falls to zero at Q = 1
    if form not in FORMS:
        raise PaperError(f"unknown form {form!r} of equation (20)")
    low = math.sqrt(2) if form == "printed" else 1e-3
    high = 40.0
    target = math.log(rate)
    if target > log_ber(low, form):
        raise PaperError(f"the {form} form of equation (20) reaches at most {ber(low, form):.4g}, so BER = {rate:g} has no Q")
    if target < log_ber(high, form):
        raise PaperError(f"BER = {rate:g} needs Q above {high:g}")
    return brentq(lambda q: log_ber(q, form) - target, low, high, xtol=1e-12)


def sensitivity(q, noise_rms, responsivity=0.04):
    """Equation (21): the least optical power in W, and the same in dBm."""
    _positive(q=q, noise_rms=noise_rms, responsivity=responsivity)
    watts = q * noise_rms / responsivity
    return watts, 10 * math.log10(watts / 1e-3)
