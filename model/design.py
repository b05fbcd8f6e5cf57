"""Passive values of the embedded filter, refitted for finite op-amp GBW."""

from dataclasses import replace
import math

import numpy as np
from scipy.optimize import least_squares

from . import tia

FIT_FREQS = np.logspace(5, 8, 150)
STOPBAND_TARGET_DB = -36.0


def prototype(freqs, bw_hz):
    """Ideal inverse Chebyshev response, unity at DC."""
    w0 = 2 * math.pi * bw_hz / tia.W3_PROTOTYPE
    s = 2j * math.pi * np.asarray(freqs) / w0
    t = (s**2 + tia.N_ZERO) / ((s + tia.D_POLE) * (s**2 + tia.B_POLE * s + tia.C_POLE))
    return t * tia.D_POLE * tia.C_POLE / tia.N_ZERO


def _with_scales(params, x):
    return replace(params, cf_scale=x[0], cin_scale=x[1], r4_scale=x[2], r5_scale=x[3])


def fit_passives(params, range_mhz, cf_floor=0.1):
    """Scales of Cf, C_IN, R4 and R5 that restore the prototype's passband.

    The biquad's poles, and so the notch, are left where the prototype puts
    them. The passband up to 1.5 times the range is matched in dB, and the
    stop band is only kept under STOPBAND_TARGET_DB.
    """
    target_bw = params.bw_hz * range_mhz / 4.0
    wanted = 20 * np.log10(np.abs(prototype(FIT_FREQS, target_bw)))
    passband = FIT_FREQS < 1.5e6 * range_mhz
    stopband = FIT_FREQS > 3.5e6 * range_mhz

    def error(x):
        z = tia.transimpedance(_with_scales(params, x), range_mhz, FIT_FREQS)
        got = 20 * np.log10(np.abs(z) / params.rf)
        e = np.where(passband, 3.0 * (got - wanted), 0.0)
        e[stopband] = 0.5 * np.maximum(got[stopband] - STOPBAND_TARGET_DB, 0.0)
        return e

    fit = least_squares(error, [max(1.0, cf_floor * 1.01), 1.0, 1.0, 1.0],
                        bounds=([cf_floor, 0.3, 0.3, 0.3], [2.0, 2.0, 4.0, 3.0]))
    return _with_scales(params, fit.x), fit.x
