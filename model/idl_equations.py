"""The loop's equations, one reference cycle a step (InuDriftLock: architecture and budgets, Loop).

    e[n+1] = e[n] - bp*e[n] - g*c[n]        bp = Kc*Ip/fv
    c[n+1] = c[n] + Ki*(2*b[n] - 1)         E[2b - 1] = e/tau for |e| < tau
                                            g  = Kc*Ilsb*T/fv

e is t(div) - t(ref) at the detector (div late: e > 0), c the integral code in LSBs, Kc the ring's
measured gain in Hz/A at its band, code, corner and temperature, fv = N*fref.
"""

import cmath
import math

FREF = 250e6
T = 1 / FREF


def bp(kc, ip, fv):
    """Proportional gain per cycle: the phase the pump's pulse of width e takes back, over e."""
    return kc * ip / fv


def g(kc, ilsb, fv):
    """Phase (seconds at the detector) that one DAC LSB moves in one reference cycle."""
    return kc * ilsb * T / fv


def bi(g_s, ki, tau):
    """Integral gain per cycle on the linear part of the TDC."""
    return g_s * ki / tau


def zeta(bp_, bi_):
    return bp_ / (2 * math.sqrt(bi_))


def closed_loop(bp_, bi_, f):
    """|T| at frequency f of the sampled loop: L(z) = (bp + bi/(z - 1))/(z - 1), T = L/(1 + L)."""
    z = cmath.exp(2j * math.pi * f * T)
    open_loop = (bp_ + bi_ / (z - 1)) / (z - 1)
    return abs(open_loop / (1 + open_loop))


def bandwidth_peaking(bp_, bi_, points=4000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop, on a log grid up to fref/2."""
    freqs = [1e4 * (FREF / 2 / 1e4) ** (k / points) for k in range(points + 1)]
    gains = [closed_loop(bp_, bi_, f) for f in freqs]
    peak = max(gains)
    bw = next((f for f, gain in zip(freqs, gains) if gain < 1 / math.sqrt(2)), freqs[-1])
    return bw, 20 * math.log10(peak)


def ki_for_damping(bp_, g_s, tau, zeta_min=1.0, k_range=range(0, 7)):
    """The largest Ki = 2^-k that keeps zeta >= zeta_min (architecture: Ki set where Kc*tau is lowest)."""
    for k in k_range:
        ki = 2.0 ** -k
        if zeta(bp_, bi(g_s, ki, tau)) >= zeta_min:
            return k, ki
    k = k_range[-1]
    return k, 2.0 ** -k


def settle(bp_, g_s, ki, tau, e0, cycles):
    """The loop's equations from e0 with a delta-sigma bit (first-order modulator): returns e[n]."""
    e, c, acc, out = e0, 0.0, 0.0, []
    for _ in range(cycles):
        x = max(-1.0, min(1.0, e / tau))
        acc += x
        b = 1 if acc > 0 else 0
        acc -= 2 * b - 1
        e = e - bp_ * e - g_s * c
        c += ki * (2 * b - 1)
        out.append(e)
    return out
