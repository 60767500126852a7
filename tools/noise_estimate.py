#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
FS = 40e3
BAND = (20.0, 2000.0)

# capacitors
UNIT = 350e-15
C_IN = 1 * UNIT
C_D = 1 * UNIT
C_C1 = 5 * UNIT
C_C2 = 5 * UNIT
C_3 = 2 * UNIT
C_4 = 2 * UNIT
C_2 = 31.6 * UNIT
BANK = 4

# wiring and loads, as estimated in the integrator
C_SUM_WIRE = 30e-15 + 30e-15
C_INM = 10e-15 + 30e-15
C_OUT_WIRE = 40e-15
C_C2L_WIRE = 30e-15
# pin load of out_bp plus the 2 pF noise load inside int_bp
C_LOAD = 0.5e-12 + 2e-12
C_GATE = 30e-15

IREF = 100e-9
NOISE_SWEEP = "dec 20 1 1g"


class EstimateError(Exception):
    pass


def ktc(capacitance, temp_k):
    return BOLTZMANN * temp_k / capacitance


def white_psd(variance):
    return 2 * variance / FS


def band_power(psd, f):
    return np.trapezoid(psd, f)


def integrator_caps(range_sel):
    c2 = C_2 * (BANK if range_sel else 1)
    return {
        "c2": c2,
        "r": C_INM / C_3,
        "rho": (C_3 + C_INM) / C_4,
        "g_bp": (C_IN + C_C1 + C_SUM_WIRE) * (1 + C_INM / C_3) + C_INM,
        "g_lp": (C_C2 + C_SUM_WIRE) * (1 + C_INM / C_3) + C_INM,
    }


def transfers(f, range_sel):
    """Each source's transfer to out_bp at the end of p2, and the signal's, at frequencies f.

    int_bp, integrating in p2 of cycle n:
        (C2 + Cd) u1(n) = C2 u1(n-1) + Cin x(n) - Cc1 w(n) + n1(n)
        y(n) = u1(n) + ny(n)
    int_lp, integrating in p1 of cycle n and holding out_lp for Cc1 in p2:
        C2 u2(n) = C2 u2(n-1) + Cc2 y(n-1) + n2(n)
        w(n) = u2(n) + nw(n)
    """
    caps = integrator_caps(range_sel)
    c2, r, rho = caps["c2"], caps["r"], caps["rho"]
    delay = np.exp(-2j * np.pi * f / FS)

    d1 = c2 * (1 - delay) + C_D
    i2 = 1 / (c2 * (1 - delay))
    denominator = d1 + C_C1 * C_C2 * delay * i2

    def through(n1=0, nw=0, n2=0, ny=0):
        return (n1 - C_C1 * nw - C_C1 * i2 * n2 + d1 * ny) / denominator

    # a: inm at the end of the hold phase, b: at the end of the integration phase.
    # The sum node settles to (1 + r)(b - a) plus its reset noise, and the hold output
    # of int_lp follows from the charge kept on C3 and C4.
    paths = {
        "bp_hold": through(n1=-caps["g_bp"], ny=-(1 + r)),
        "bp_integration": through(n1=caps["g_bp"], ny=1 + r),
        "bp_sum_reset": through(n1=-C_D, ny=1),
        "bp_branches": through(n1=1),
        "lp_hold": through(n2=-caps["g_lp"] * delay, nw=(1 + rho) - (1 + r + rho) * delay),
        "lp_integration": through(n2=caps["g_lp"], nw=1 + r),
        "lp_sum_reset": through(nw=delay + C_3 / C_4 * (delay - 1)),
        "lp_c4_reset": through(nw=-1),
        "lp_branch": through(n2=1),
    }

    # slow noise is the same at inm in both phases, half a period apart
    half = np.exp(-1j * np.pi * f / FS)
    paths["bp_slow"] = paths["bp_integration"] + half * paths["bp_hold"]
    paths["lp_slow"] = paths["lp_hold"] + half * paths["lp_integration"]
    return C_IN / denominator, paths


def estimate(temp_k, range_sel, ota, f=None):
    """Input-referred noise of each source in Vrms, from 20 Hz to 2 kHz at out_bp.

    ota holds, for each integrator and phase, the variance of inm above FS/2 (white after
    sampling) and the density of inm below it (slow, as a function of frequency)."""
    if f is None:
        f = np.linspace(*BAND, 4001)
    paths = transfers(f, range_sel)[1]
    centre = max(abs(transfers(np.linspace(0.1, 0.5 * FS, 200001), range_sel)[0]))

    # Branch capacitors are sampled at the end of both phases, sum and the plate of C4
    # once a cycle. The C4 of int_bp is left out, because it only sets out_bp in p1,
    # which nothing samples.
    sum_bp = C_IN + C_D + C_C1 + C_3 + C_SUM_WIRE
    sum_lp = C_C2 + C_3 + C_SUM_WIRE
    psd = {
        "bp_branches": white_psd(2 * BOLTZMANN * temp_k * (C_IN + C_D + C_C1)),
        "bp_sum_reset": white_psd(ktc(sum_bp, temp_k)),
        "lp_branch": white_psd(2 * BOLTZMANN * temp_k * C_C2),
        "lp_sum_reset": white_psd(ktc(sum_lp, temp_k)),
        "lp_c4_reset": white_psd(ktc(C_4, temp_k)),
        "bp_hold": white_psd(ota["bp_hold"]["fast"]),
        "bp_integration": white_psd(ota["bp_integration"]["fast"]),
        "lp_hold": white_psd(ota["lp_hold"]["fast"]),
        "lp_integration": white_psd(ota["lp_integration"]["fast"]),
        "bp_slow": ota["bp_hold"]["slow"](f),
        "lp_slow": ota["lp_hold"]["slow"](f),
    }
    contributions = {}
    for name, density in psd.items():
        contributions[name] = math.sqrt(band_power(abs(paths[name]) ** 2 * density, f)) / centre
    return contributions, centre


# noise decks

def cmim(name, plus, minus, capacitance):
    side = 15.275e-6 * math.sqrt(capacitance / UNIT)
    return f"x{name} {plus} {minus} cap_cmim w={side:.4e} l={side:.4e}"


def wire(name, node, capacitance):
    return f"x{name} {node} 0 cparasitic c={capacitance:.4e}"


def phase_circuit(phase, range_sel):
    """Capacitors around the OTA at the end of each phase; held nodes are ac ground.

    In the hold phase C2 floats, so only its series with the wiring of c2l loads out."""
    c2 = integrator_caps(range_sel)["c2"]
    common = [wire("wire_inm", "inm", C_INM - C_GATE), wire("wire_out", "out", C_OUT_WIRE)]
    if phase == "bp_hold":
        return common + [
            cmim("c3", "inm", "vcm", C_3), cmim("c4", "inm", "out", C_4),
            wire("c2_floating", "out", c2 * C_C2L_WIRE / (c2 + C_C2L_WIRE)),
            cmim("load", "out", "0", C_LOAD)]
    if phase == "bp_integration":
        return common + [
            cmim("c3", "inm", "sum", C_3), cmim("c2", "sum", "out", c2), cmim("cd", "sum", "out", C_D),
            cmim("cin", "sum", "vcm", C_IN), cmim("cc1", "sum", "vcm", C_C1),
            wire("wire_sum", "sum", C_SUM_WIRE), cmim("c4", "out", "vcm", C_4),
            cmim("cc2", "out", "vcm", C_C2), cmim("load", "out", "0", C_LOAD),
            "lsum sum vcm 1e15"]
    if phase == "lp_hold":
        return common + [
            cmim("c3", "inm", "vcm", C_3), cmim("c4", "inm", "out", C_4),
            wire("c2_floating", "out", c2 * C_C2L_WIRE / (c2 + C_C2L_WIRE)),
            cmim("cc1", "out", "vcm", C_C1)]
    if phase == "lp_integration":
        return common + [
            cmim("c3", "inm", "sum", C_3), cmim("c2", "sum", "out", c2),
            cmim("cc2", "sum", "vcm", C_C2), wire("wire_sum", "sum", C_SUM_WIRE),
            cmim("c4", "out", "vcm", C_4), "lsum sum vcm 1e15"]
    raise ValueError(phase)


def write_deck(folder, phase, range_sel, header, netlist):
    spectrum = f"{phase}.txt"
    lines = [
        f"rieva ota noise, {phase}",
        f".include {header}",
        f".include {netlist}",
        ".option sparse",
        "vdd vdd 0 {vdd}",
        "vcm vcm 0 dc {vcm} ac 1",
        f"iref vdd iref {IREF:g}",
        "xbias iref vbp vbpc vbnc vbn vdd 0 bias",
        "xamp vcm inm out vbp vbpc vbnc vbn vdd 0 ota",
        "* inm and sum float in both phases, so a huge inductor sets their dc level only",
        "lout out inm 1e15",
        *phase_circuit(phase, range_sel),
        ".control",
        f"noise v(inm) vcm {NOISE_SWEEP}",
        "setplot noise1",
        f"wrdata {spectrum} onoise_spectrum",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, f"{phase}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, os.path.join(folder, spectrum)


def read_spectrum(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EstimateError(f"no noise spectrum in {path}: {error}")
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise EstimateError(f"{path} holds {data.shape[0]} points")
    f, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise EstimateError(f"{path} holds a density that is not positive")
    if f[0] > 2 or f[-1] < 1e8:
        raise EstimateError(f"{path} spans {f[0]:g} to {f[-1]:g} Hz")
    return f, density


def split_spectrum(f, density):
    fast = f >= FS / 2
    power = density ** 2
    fast_variance = np.trapezoid(power[fast], f[fast])

    def slow(points):
        return np.exp(np.interp(np.log(points), np.log(f), np.log(power)))

    return {"fast": fast_variance, "slow": slow}


def simulate(folder, range_sel, header, netlist):
    ota = {}
    for phase in ("bp_hold", "bp_integration", "lp_hold", "lp_integration"):
        deck, spectrum = write_deck(folder, phase, range_sel, header, netlist)
        if os.path.exists(spectrum):
            os.remove(spectrum)
        log = os.path.join(folder, f"{phase}.log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise EstimateError(f"ngspice failed on {deck} (exit {result.returncode}, see {log})")
        with open(log) as handle:
            text = handle.read()
        if re.search(r"^\s*error|aborted|singular", text, re.IGNORECASE | re.MULTILINE):
            raise EstimateError(f"ngspice reported an error on {deck} (see {log})")
        ota[phase] = split_spectrum(*read_spectrum(spectrum))
    return ota


def range_setting(header_text):
    value = os.environ.get("SIGNOFF_RANGE_SEL")
    if value is None:
        match = re.search(r"^\.param\s+range_sel\s*=\s*(\S+)", header_text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise EstimateError("range_sel is neither in SIGNOFF_RANGE_SEL nor in the header")
        value = match.group(1)
    try:
        setting = float(value)
    except ValueError:
        raise EstimateError(f"range_sel {value!r} is not a number")
    if setting not in (0, 1):
        raise EstimateError(f"range_sel {value!r} is neither 0 nor 1")
    return int(setting)


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise EstimateError(f"{', '.join(missing)} not set")
        folder = os.environ["SIGNOFF_DIR"]
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        try:
            with open(header) as handle:
                header_text = handle.read()
            with open(netlist) as handle:
                netlist_text = handle.read()
        except OSError as error:
            raise EstimateError(f"cannot read {error.filename}: {error.strerror}")
        for cell in ("ota", "bias"):
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
                raise EstimateError(f"{netlist} has no subcircuit {cell}")
        range_sel = range_setting(header_text)
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

        ota = simulate(folder, range_sel, header, netlist)
        contributions, centre = estimate(temp_k, range_sel, ota)
    except EstimateError as error:
        print(f"noise_estimate: {error}", file=sys.stderr)
        return 1

    groups = {
        "ktc_bp_uvrms": ["bp_branches", "bp_sum_reset"],
        "ktc_lp_uvrms": ["lp_branch", "lp_sum_reset", "lp_c4_reset"],
        "ota_bp_uvrms": ["bp_hold", "bp_integration", "bp_slow"],
        "ota_lp_uvrms": ["lp_hold", "lp_integration", "lp_slow"],
    }
    total = math.sqrt(sum(value ** 2 for value in contributions.values()))
    print("noise_estimate: estimated from kT/C and OTA .noise folded at the clock rate, "
          "because ngspice has no periodic noise analysis", file=sys.stderr)
    print(f"vin_uvrms = {1e6 * total:.4g}")
    for name, members in groups.items():
        print(f"{name} = {1e6 * math.sqrt(sum(contributions[m] ** 2 for m in members)):.4g}")
    for name, value in contributions.items():
        print(f"{name}_uvrms = {1e6 * value:.4g}")
    for phase, parts in ota.items():
        print(f"inm_{phase}_fast_uvrms = {1e6 * math.sqrt(parts['fast']):.4g}")
    print(f"inm_1khz_nv = {1e9 * math.sqrt(ota['bp_hold']['slow'](np.array([1e3]))[0]):.4g}")
    print(f"centre_gain = {centre:.5g}")
    print("estimate = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
