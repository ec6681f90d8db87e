"""Parameters of the behavioural model from block simulations, and its equations in Python."""

import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TNOM = 300.15
EMITTER_RATIO = 8.0
CELSIUS = 273.15


class ModelError(ValueError):
    pass


def thermal_voltage(temp_k):
    return BOLTZMANN * np.asarray(temp_k, dtype=float) / CHARGE


# EQUATIONS
# The same as model/vref.va, so that a fit can be checked without the simulator.

def vbe1(params, temp_k):
    temp_k = np.asarray(temp_k, dtype=float)
    return (params["vg0"] - (params["vg0"] - params["vbe0"]) * temp_k / TNOM
            - params["xti"] * thermal_voltage(temp_k) * np.log(temp_k / TNOM))


def ptat(params, temp_k, code):
    ratio = params["ratio"] + params["unit"] * np.asarray(code, dtype=float)
    return 2.0 * ratio * thermal_voltage(temp_k) * math.log(EMITTER_RATIO)


def vref(params, temp_k, code):
    temp_k = np.asarray(temp_k, dtype=float)
    base = vbe1(params, temp_k) + ptat(params, temp_k, code)
    return (base * (1.0 + params["divider"]) + params.get("offset", 0.0)
            + params.get("offset_tc", 0.0) * (temp_k - TNOM))


def box_ppm(values):
    values = np.asarray(values, dtype=float)
    return (values.max() - values.min()) / values.mean() / 125.0 * 1e6


# MODEL CARD
PARAMETERS = ("vg0", "vbe0", "xti", "ratio", "unit", "divider", "offset", "offset_tc", "rout_lp", "rout_fast",
              "pole_lp", "pole_fast", "white_lp", "white_fast", "flicker_lp", "flicker_fast", "flicker_exp_lp",
              "flicker_exp_fast")


def model_card(params, name="vref_fitted"):
    """The .model line of model/vref.va with every fitted parameter."""
    missing = [parameter for parameter in PARAMETERS if parameter not in params]
    if missing:
        raise ModelError(f"the model has no {', '.join(missing)}")
    values = " ".join(f"{parameter}={params[parameter]:.9g}" for parameter in PARAMETERS)
    return f".model {name} vref_model {values}"


# CORE
def fit_core(temp_k, code, balance, vbe0, divider, offset=0.0, offset_tc=0.0):
    """Fits vg0, xti, ratio and unit to the core's balance at several codes and temperatures.

    VREF is linear in them once VBE1 at TNOM, the divider and the offset are given: the constant
    term is vg0, the term in T is VBE1's slope with the PTAT term at code 0, the term in T*ln(T) is
    the curvature, and the term in code*T is the trim unit. VBE1 at TNOM and R2/R1 both enter the term
    in T alone, so VBE1 comes from its own block run.
    """
    temp_k, code, balance = (np.asarray(item, dtype=float).ravel() for item in (temp_k, code, balance))
    if not (len(temp_k) == len(code) == len(balance)) or len(balance) < 4:
        raise ModelError("the core fit needs at least four points, each with a temperature, a code and a balance")
    if len(np.unique(code)) < 2 or len(np.unique(temp_k)) < 3:
        raise ModelError("the core fit needs two codes or more and three temperatures or more")
    if not np.all(np.isfinite(balance)) or not np.all(temp_k > 0):
        raise ModelError("the core fit got a balance that is not a number or a temperature below 0 K")

    base = (balance - offset - offset_tc * (temp_k - TNOM)) / (1.0 + divider)
    thermal = thermal_voltage(temp_k)
    log_ratio = 2.0 * math.log(EMITTER_RATIO)
    columns = np.column_stack([1.0 - temp_k / TNOM, -thermal * np.log(temp_k / TNOM), log_ratio * thermal,
                               log_ratio * thermal * code])
    known = vbe0 * temp_k / TNOM
    solution, *_ = np.linalg.lstsq(columns, base - known, rcond=None)
    vg0, xti, ratio, unit = (float(value) for value in solution)
    params = {"vg0": vg0, "vbe0": float(vbe0), "xti": xti, "ratio": ratio, "unit": unit, "divider": float(divider),
              "offset": float(offset), "offset_tc": float(offset_tc)}
    residual = balance - vref(params, temp_k, code)
    return params, float(np.abs(residual).max())


# OFFSET
def fit_line(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2 or not np.all(np.isfinite(y)):
        raise ModelError("a straight-line fit needs two finite points or more")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope)


def crossing(x, y, level=0.0):
    """First point where y crosses level, by the quadratic through the bracketing points and the
    next one, or by the line where only two points are there."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float) - level
    if len(x) != len(y) or len(x) < 2:
        raise ModelError("a crossing needs two points or more")
    signs = np.flatnonzero(y[:-1] * y[1:] <= 0)
    if not len(signs):
        return None
    index = int(signs[0])
    if len(x) < 3:
        return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))
    third = index - 1 if index > 0 else index + 2
    points = sorted((index, index + 1, third))
    coefficients = np.polyfit(x[points], y[points], 2)
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12
             and min(x[index], x[index + 1]) - 1e-12 <= root.real <= max(x[index], x[index + 1]) + 1e-12]
    if roots:
        return float(roots[0])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


# NOISE
def fit_noise(frequency, density, low=0.1, high=100.0):
    """Fits white + flicker/f^exp (V^2/Hz) to an output noise density in V/sqrt(Hz) from low to high."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) != len(density) or not len(frequency):
        raise ModelError("the noise fit needs a frequency for each density")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if band.sum() < 4 or not np.all(np.isfinite(density[band])) or np.any(density[band] <= 0):
        raise ModelError(f"the noise density holds fewer than four positive points from {low} to {high} Hz")
    f, power = frequency[band], density[band] ** 2

    def residual(x):
        white, flicker, exponent = np.exp(x[0]), np.exp(x[1]), x[2]
        return np.log(white + flicker / f ** exponent) - np.log(power)

    start = [math.log(power[-1]), math.log(power[0] * f[0]), 1.0]
    result = optimize.least_squares(residual, start, bounds=([-200, -200, 0.3], [0, 0, 2.5]))
    white, flicker, exponent = math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2])
    return {"white": white, "flicker": flicker, "exponent": exponent, "error": float(np.abs(result.fun).max())}


def band_rms(white, flicker, exponent, low=0.1, high=10.0):
    """RMS of white + flicker/f^exp over a band, in V."""
    if abs(exponent - 1.0) < 1e-9:
        flicker_power = flicker * math.log(high / low)
    else:
        flicker_power = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return math.sqrt(white * (high - low) + flicker_power)


# OUTPUT
def fit_output(frequency, impedance):
    """Output resistance at the lowest frequency, and the frequency where the impedance with the load in
    place peaks, which is about the loop's crossover."""
    frequency, impedance = np.asarray(frequency, dtype=float), np.asarray(impedance, dtype=float)
    if len(frequency) != len(impedance) or len(frequency) < 3 or not np.all(np.isfinite(impedance)):
        raise ModelError("the output fit needs three finite points or more")
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise ModelError("the output impedance has no peak inside the swept band")
    return float(impedance[0]), float(frequency[peak])
