#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel_refit.py  skin and dielectric branches fitted over 0.1-30 GHz
# ----------------------------------------------------------------------------
# Prints the branch values written by hand into channel/channel_data.sp and
# channel/channel_pair.sp. The target is the former ladder with five skin and
# four dielectric branches; each refit keeps three branches of each kind.
import itertools

import numpy as np

# ----------------------------------------------------------------------------
# Band and former ladder, per mm
# ----------------------------------------------------------------------------
frequency = np.logspace(np.log10(0.1e9), np.log10(30e9), 300)
omega = 2 * np.pi * frequency
s = 1j * omega

series_dc, series_inductance = 1.36, 100e-12
skin_resistance = [0.504, 3.53, 4.16, 7.75, 45.8]
skin_inductance = [80.2e-12, 140e-12, 41.4e-12, 19.3e-12, 28.5e-12]
series = series_dc + s * series_inductance + sum(
    s * inductance * resistance / (resistance + s * inductance)
    for resistance, inductance in zip(skin_resistance, skin_inductance))

ground_capacitance = 115.2e-15
dielectric_capacitance = [2.58e-15, 2.04e-15, 2.05e-15, 2.59e-15]
dielectric_resistance = [308e3, 39.0e3, 3.87e3, 307]
shunt = s * ground_capacitance + sum(
    s * capacitance / (1 + s * resistance * capacitance)
    for capacitance, resistance in zip(dielectric_capacitance, dielectric_resistance))


# ----------------------------------------------------------------------------
# Linear least squares on fixed corner frequencies
# ----------------------------------------------------------------------------
# Real and imaginary parts are weighted by their own size, so both are
# fitted in relative terms.
def least_squares(columns, target):
    matrix = np.array(columns).T
    weight_real, weight_imag = 1 / target.real, 1 / target.imag
    stacked = np.vstack([(matrix.real.T * weight_real).T, (matrix.imag.T * weight_imag).T])
    right = np.concatenate([target.real * weight_real, target.imag * weight_imag])
    scale = np.abs(stacked).max(axis=0)
    values, *_ = np.linalg.lstsq(stacked / scale, right, rcond=None)
    values = values / scale
    fitted = matrix @ values
    error = max(np.max(np.abs(fitted.real - target.real) / target.real),
                np.max(np.abs(fitted.imag - target.imag) / target.imag))
    return values, error, fitted


def fit_series(corners):
    columns = [np.ones_like(s), s] + [s / (s + 2 * np.pi * corner) for corner in corners]
    return least_squares(columns, series)


def fit_shunt(corners):
    columns = [s] + [s / (1 + s / (2 * np.pi * corner)) for corner in corners]
    return least_squares(columns, shunt)


# best set of three corners with every branch value positive
def best_corners(fit, grid):
    best = None
    for corners in itertools.combinations(grid, 3):
        values, error, _ = fit(corners)
        if np.any(values < 0):
            continue
        if best is None or error < best[0]:
            best = (error, corners, values)
    if best is None:
        raise SystemExit("channel_refit: no fit with positive branches")
    return best


# ----------------------------------------------------------------------------
# Series branch
# ----------------------------------------------------------------------------
error, corners, values = best_corners(fit_series, np.logspace(np.log10(0.3e9), np.log10(30e9), 61))
print("series: largest relative error %.4f" % error)
print("  Rdc %.4g ohm  Lx %.4g H" % (values[0], values[1]))
for corner, resistance in zip(corners, values[2:]):
    print("  R %.4g ohm  L %.4g H  corner %.3g GHz" % (resistance, resistance / (2 * np.pi * corner), corner / 1e9))

# ----------------------------------------------------------------------------
# Dielectric branch
# ----------------------------------------------------------------------------
error, corners, values = best_corners(fit_shunt, np.logspace(np.log10(0.03e9), np.log10(30e9), 61))
print("shunt: largest relative error %.4f" % error)
print("  Cg %.4g F" % values[0])
for corner, capacitance in zip(corners, values[1:]):
    print("  C %.4g F  R %.4g ohm  corner %.3g GHz" % (capacitance, 1 / (2 * np.pi * corner * capacitance), corner / 1e9))
