"""NBTI ageing of the cell's loads: acceleration factors, the power-law shift and the aged HD."""

import math
import os
import statistics

from .flips import runs_by_corner

BOLTZMANN_EV = 8.617333262e-5
ACTIVATION_EV = 0.5
VOLTAGE_EXPONENT = 2.6
HOURS_A_YEAR = 24 * 365.25

# Below this a temperature is taken for Celsius given where kelvin is expected.
LOWEST_KELVIN = 150.0


class AgeingError(ValueError):
    pass


def _kelvin(temperature, name):
    if not temperature >= LOWEST_KELVIN:
        raise AgeingError(f"{name} = {temperature} K: temperatures are in kelvin (is it Celsius?)")
    return temperature


def thermal_factor(t_use_k, t_stress_k, activation_ev=ACTIVATION_EV):
    """TAF = exp((Ea / k) (1 / T_use - 1 / T_stress)), temperatures in kelvin."""
    t_use_k = _kelvin(t_use_k, "T_use")
    t_stress_k = _kelvin(t_stress_k, "T_stress")
    return math.exp(activation_ev / BOLTZMANN_EV * (1 / t_use_k - 1 / t_stress_k))


def voltage_factor(v_use, v_stress, exponent=VOLTAGE_EXPONENT):
    """VAF = exp(gamma (V_stress - V_use)), supplies in volts."""
    if not (0 < v_use < 10 and 0 < v_stress < 10):
        raise AgeingError(f"supplies of {v_use} V and {v_stress} V are not in volts")
    return math.exp(exponent * (v_stress - v_use))


def acceleration_factor(t_use_k, v_use, t_stress_k, v_stress,
                        activation_ev=ACTIVATION_EV, exponent=VOLTAGE_EXPONENT):
    """Years of use that one year of stress stands for: TAF times VAF."""
    return thermal_factor(t_use_k, t_stress_k, activation_ev) * voltage_factor(v_use, v_stress, exponent)


def shift_mv(years, shift_10y_mv, exponent, factor=1.0):
    """Threshold shift dVth = A t^n after `years` of use, where A is set by the shift after ten years
    at the reference condition and `factor` is the acceleration of the use against that condition."""
    if years < 0 or shift_10y_mv < 0 or not 0 < exponent < 1 or factor <= 0:
        raise AgeingError("years and shift must not be negative, 0 < n < 1 and the factor positive")
    return shift_10y_mv * (factor * years / 10.0) ** exponent


def aged_hd(critical_mv, flipped, shift, policy):
    """Within-class HD after ageing by `shift` mV, one entry per cell.

    critical_mv[i] is the least threshold shift of the load that wins at the corner which turns
    cell i over there, and flipped[i] says whether the corner's fresh bit already differs from the
    enrolled one. Holding the enrolled bit stresses the enrolled winner: a cell that agrees turns
    over once the shift passes its critical shift, and one that differs stays so. Holding the
    inverse stresses the enrolled loser: a cell that agrees only grows firmer, and one that differs
    comes back once the shift passes its critical shift.
    """
    if len(critical_mv) != len(flipped) or not critical_mv:
        raise AgeingError("one critical shift and one flip flag a cell, and at least one cell")
    if policy not in ("own", "inverse"):
        raise AgeingError(f"unknown storage policy {policy!r}")
    errors = 0
    for critical, differs in zip(critical_mv, flipped):
        if critical < 0:
            raise AgeingError(f"critical shift {critical} mV is negative")
        passed = shift >= critical
        if policy == "own":
            errors += differs or passed
        else:
            errors += differs and not passed
    return errors / len(critical_mv)


# The sweep of the ageing estimate: ten-year shifts at 1.98 V and 85 C, exponents and years
SHIFTS_10Y_MV = (5, 10, 20, 40)
EXPONENTS = (0.16, 0.25)
YEARS = (1, 5, 10)


def read_runs(folder, corner):
    """Critical shifts and flip flags of every seed of one corner, from an ageing bench's runs."""
    try:
        runs = runs_by_corner(folder).get(corner)
    except ValueError as error:
        raise AgeingError(str(error)) from None
    if not runs:
        raise AgeingError(f"no runs of {corner} under {folder}")
    critical, flipped = [], []
    for sample, figures in runs:
        if "critical_mv" not in figures or figures.get("flip") not in (0.0, 1.0):
            raise AgeingError(f"{corner} sample {sample}: no critical_mv, or a flip other than 0 or 1")
        critical.append(figures["critical_mv"])
        flipped.append(figures["flip"] == 1.0)
    return critical, flipped


def sweep(critical, flipped):
    """Rows of (exponent, ten-year shift, years, shift, HD holding the own bit, HD holding the inverse)."""
    rows = []
    for exponent in EXPONENTS:
        for shift_10y in SHIFTS_10Y_MV:
            for years in YEARS:
                shift = shift_mv(years, shift_10y, exponent)
                rows.append((exponent, shift_10y, years, shift, aged_hd(critical, flipped, shift, "own"),
                             aged_hd(critical, flipped, shift, "inverse")))
    return rows


def main(argv):
    """python3 -m wadi.ageing FOLDER CSV CORNER...: the aged HD of each corner's seeds, as a table
    and as a CSV file."""
    if len(argv) < 4:
        raise SystemExit("usage: python3 -m wadi.ageing FOLDER CSV CORNER...")
    folder, path, corners = argv[1], argv[2], argv[3:]
    with open(path, "w") as handle:
        handle.write("# Generated by python3 -m wadi.ageing from the ageing bench's runs (make ageing)\n")
        handle.write("corner,exponent,shift_10y_mv,years,shift_mv,hd_own,hd_inverse\n")
        for corner in corners:
            critical, flipped = read_runs(folder, corner)
            print(f"{corner}: {len(critical)} seeds, {sum(flipped)} corner flips, "
                  f"critical shift median {statistics.median(critical):.2f} mV, "
                  f"least {min(critical):.2f} mV")
            for exponent, shift_10y, years, shift, own, inverse in sweep(critical, flipped):
                print(f"{corner} n={exponent} dVth(10 y)={shift_10y} mV {years:>2} y: shift {shift:6.2f} mV,"
                      f" HD own {100 * own:5.2f}%, inverse {100 * inverse:5.2f}%")
                handle.write(f"{corner},{exponent},{shift_10y},{years},{shift:.4f},{own:.6f},{inverse:.6f}\n")


if __name__ == "__main__":
    import sys

    main(sys.argv)
