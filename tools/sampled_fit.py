#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

IMPULSE_CYCLES = 200
PRE_CYCLES = 5
OFFSET_CYCLES = 16
LEAD = 50e-9
F_NOMINAL = {0: 1000.0, 1: 250.0}
PULSE_MIN = 0.01
STRAY_INPUT = 0.1
ONSET_MAX_PCT = 20.0
PHASE_MAX_DEG = 90.0
MODE_SIGNIFICANCE = 20.0
OFFSET_RESIDUAL_MAX = 1e-4

# A transient has no noise, so what the pole pair leaves in the samples is timestep
# error and the nonlinear part of the charge injection, a few tens of uV. That is
# about 1% of the 5 mV peak at 1 kHz and 3% of the 1.2 mV peak at 250 Hz. A second
# mode, clipping or a lost cycle leaves more than 5%.
RESIDUAL_MAX_PCT = 5.0

COLUMNS = ["time", "v(out_bp)", "v(p2_out)", "v(vin)", "v(vcm)", "v(range_sel)"]


class FitError(Exception):
    pass


def read_samples(path, wanted=COLUMNS):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise FitError(f"{path} is empty")

    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise FitError(f"{path} line {number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path} line {number}: not a row of numbers")
    if len(rows) < 2:
        raise FitError(f"{path} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")

    columns = {}
    for name in wanted:
        if name not in names:
            raise FitError(f"{path} has no column {name}")
        columns[name] = data[:, names.index(name)]
    # ngspice prints time to ten digits, so two points a picosecond apart can read the same;
    # the later one is kept
    step = np.diff(columns["time"])
    if np.any(step < 0):
        raise FitError(f"{path}: time does not increase")
    keep = np.append(step > 0, True)
    columns = {name: values[keep] for name, values in columns.items()}
    return columns


def crossings(time, signal, level, rising):
    above = signal > level
    index = np.nonzero((above[1:] != above[:-1]) & (above[1:] == rising))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_cycles(columns):
    time = columns["time"]
    clock = columns["v(p2_out)"]
    low, high = np.percentile(clock, [2, 98])
    level = 0.5 * (low + high)
    falls = crossings(time, clock, level, rising=False)
    rises = crossings(time, clock, level, rising=True)
    if len(rises) == 0:
        raise FitError("p2_out never rises")

    # pair each falling edge with the rising edge that opened its p2
    falls = falls[(falls > rises[0]) & (falls - LEAD >= time[0])]
    if len(falls) < 3:
        raise FitError(f"only {len(falls)} falling edges of p2_out")
    opened = rises[np.searchsorted(rises, falls) - 1]
    fs = 1.0 / np.median(np.diff(falls))

    ends = falls - LEAD
    cycles = {
        "fs": fs,
        "out": np.interp(ends, time, columns["v(out_bp)"]),
        "held": np.interp(opened - LEAD, time, columns["v(out_bp)"]),
        "vcm": np.interp(ends, time, columns["v(vcm)"]),
        "input": np.interp(opened, time, columns["v(vin)"]) - np.interp(opened, time, columns["v(vcm)"]),
        "range_sel": int(np.mean(columns["v(range_sel)"]) > level),
        # how long the waveform runs on after the last p2_out edge
        "clock_tail_s": time[-1] - max(rises[-1], falls[-1]),
    }
    return cycles


def mode_model(theta, n):
    c, residue, pole = theta[0], theta[1] + 1j * theta[2], theta[3] + 1j * theta[4]
    return c + 2 * np.real(residue * pole ** n)


def linear_terms(pole, y, n):
    power = pole ** n
    basis = np.column_stack([np.ones_like(y), 2 * power.real, -2 * power.imag])
    solution = np.linalg.lstsq(basis, y, rcond=None)[0]
    return solution


def levenberg_marquardt(residual_of, theta, jacobian_of=None):
    """Minimise |residual_of(theta)|^2; jacobian_of gives d(residual)/d(theta), else differences."""
    def differences(theta, residual):
        columns = []
        for index in range(len(theta)):
            shifted = theta.copy()
            shifted[index] += 1e-7
            columns.append((residual_of(shifted) - residual) / 1e-7)
        return np.column_stack(columns)

    jacobian_of = jacobian_of or differences
    residual = residual_of(theta)
    cost = residual @ residual
    damping = 1e-3
    for _ in range(100):
        jacobian = jacobian_of(theta, residual)
        normal = jacobian.T @ jacobian
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), jacobian.T @ residual)
        trial = theta + step
        trial_residual = residual_of(trial)
        trial_cost = trial_residual @ trial_residual
        if np.isfinite(trial_cost) and trial_cost <= cost:
            converged = cost - trial_cost <= 1e-12 * cost
            theta, residual, cost = trial, trial_residual, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    return theta, residual


def fit_mode(y, n):
    """Fit y(n) = c + 2 Re(R p^n): matrix pencil for the poles 1, p and p*, then least squares."""
    if len(y) < 12:
        raise FitError("too few samples for a pole fit")

    # rank 3 signal space of a hankel matrix
    width = len(y) // 3
    hankel = np.lib.stride_tricks.sliding_window_view(y - np.median(y), width + 1)
    basis = np.linalg.svd(hankel, full_matrices=False)[2][:3].T
    roots = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    pole = roots[np.argmax(roots.imag)]
    if pole.imag <= 0:
        raise FitError("the pencil gives no complex pole pair")
    theta = np.concatenate([linear_terms(pole, y, n), [pole.real, pole.imag]])

    # levenberg-marquardt on c, R and p
    def slopes(theta, residual):
        pole, residue = theta[3] + 1j * theta[4], theta[1] + 1j * theta[2]
        power = pole ** n
        slope = n * residue * pole ** (n - 1)
        return -np.column_stack([np.ones_like(y), 2 * power.real, -2 * power.imag, 2 * slope.real, -2 * slope.imag])

    theta, residual = levenberg_marquardt(lambda theta: y - mode_model(theta, n), theta, slopes)

    pole = theta[3] + 1j * theta[4]
    if not np.all(np.isfinite(theta)):
        raise FitError("the pole fit diverged")
    if abs(pole.imag) < 1e-9:
        raise FitError(f"the pole {pole:.6f} is real, not a complex pair")
    if abs(pole) >= 1:
        raise FitError(f"the pole {pole:.6f} is outside the unit circle")
    return theta, residual


def pole_figures(pole, fs):
    s = fs * np.log(pole)
    w0 = abs(s)
    return w0 / (-2 * s.real), w0 / (2 * np.pi)


def response(h0, residue, pole, f, fs):
    inverse = np.exp(-2j * np.pi * f / fs)
    tail = residue * pole * inverse / (1 - pole * inverse)
    return h0 + tail + np.conj(residue) * np.conj(pole) * inverse / (1 - np.conj(pole) * inverse)


def peak_response(h0, residue, pole, f0, fs):
    f = np.linspace(0.2 * f0, min(5 * f0, 0.49 * fs), 4001)
    magnitude = abs(response(h0, residue, pole, f, fs))
    best = np.argmax(magnitude)
    step = f[1] - f[0]
    f = np.linspace(f[best] - step, f[best] + step, 2001)
    values = response(h0, residue, pole, f, fs)
    best = np.argmax(abs(values))
    return values[best], f[best]


def forced_and_free(pole, y, j, amplitude):
    """Least squares for c, the free residue F, h0 and the impulse residue R at a given pole."""
    power = pole ** j.astype(complex)
    after = (j >= 1).astype(float)
    basis = np.column_stack([
        np.ones(len(y)), 2 * power.real, -2 * power.imag,
        amplitude * (j == 0), amplitude * 2 * (power * after).real, -amplitude * 2 * (power * after).imag])
    solution = np.linalg.lstsq(basis, y, rcond=None)[0]
    return solution, y - basis @ solution


def fit_impulse(y, j, amplitude, pole):
    """Refine the pole of y(j) = c + 2 Re(F p^j) + A (h0 d(j) + 2 Re(R p^j) u(j - 1)).

    The free term is what the loop still does after clear when the pulse arrives. It has
    the same pole as the impulse response, and the samples before the pulse tell it apart.
    """
    def residual_of(point):
        return forced_and_free(point[0] + 1j * point[1], y, j, amplitude)[1]

    point, _ = levenberg_marquardt(residual_of, np.array([pole.real, pole.imag]))
    pole = point[0] + 1j * point[1]
    solution, residual = forced_and_free(pole, y, j, amplitude)
    if not np.all(np.isfinite(solution)) or abs(pole.imag) < 1e-9 or abs(pole) >= 1:
        raise FitError(f"the joint fit gives no stable complex pole pair ({pole:.6f})")
    return solution, pole, residual


def impulse(cycles, count=IMPULSE_CYCLES):
    x = cycles["input"]
    k = int(np.argmax(abs(x)))
    amplitude = x[k]
    if abs(amplitude) < PULSE_MIN:
        raise FitError(f"no input pulse: the largest input sample is {1e3 * amplitude:.2f} mV")
    stray = np.nonzero(abs(x) > STRAY_INPUT * abs(amplitude))[0]
    if len(stray) > 1:
        raise FitError(f"{len(stray)} input samples exceed {100 * STRAY_INPUT:.0f}% of the pulse")
    if k + count > len(cycles["out"]):
        raise FitError(f"only {len(cycles['out']) - k} cycles recorded from the pulse, {count} needed")
    if k < PRE_CYCLES:
        raise FitError(f"only {k} cycles recorded before the pulse, {PRE_CYCLES} needed")

    # first guess of the pole from the record after the pulse alone
    y = cycles["out"][k:k + count]
    theta, _ = fit_mode(y[1:], np.arange(1, count))
    guess = theta[3] + 1j * theta[4]

    j = np.arange(-PRE_CYCLES, count)
    record = cycles["out"][k - PRE_CYCLES:k + count]
    solution, pole, residual = fit_impulse(record, j, amplitude, guess)
    c, free, h0, residue = solution[0], solution[1] + 1j * solution[2], solution[3], solution[4] + 1j * solution[5]
    h = (y - c - 2 * np.real(free * pole ** np.arange(count))) / amplitude
    peak = max(abs(h))
    fit_residual_pct = 100 * np.sqrt(np.mean(residual ** 2)) / abs(amplitude) / peak
    if fit_residual_pct > RESIDUAL_MAX_PCT:
        raise FitError(f"fit residual {fit_residual_pct:.2f}% of the peak exceeds {RESIDUAL_MAX_PCT}%")

    # the band-pass responds in the cycle that samples the pulse, so h(0) lies on the
    # mode; a response one cycle late means that out_bp or vin was taken at the wrong edge
    onset_error_pct = 100 * (h0 - 2 * residue.real) / peak
    if abs(onset_error_pct) > ONSET_MAX_PCT:
        raise FitError(f"h(0) is {onset_error_pct:.1f}% of the peak off the fitted mode; check the sampling edges")

    fs = cycles["fs"]
    q, f0 = pole_figures(pole, fs)
    centre, f_peak = peak_response(h0, residue, pole, f0, fs)
    phase = np.degrees(np.angle(centre))
    if abs(phase) > PHASE_MAX_DEG:
        raise FitError(f"the centre gain is inverted (phase {phase:.1f} deg)")

    figures = {
        "q": q,
        "q_db": 20 * np.log10(q),
        "f0_hz": f0,
        "f0_error_pct": 100 * (f0 / F_NOMINAL[cycles["range_sel"]] - 1),
        "gain": abs(centre),
        "gain_db": 20 * np.log10(abs(centre)),
        "peak_hz": f_peak,
        "centre_phase_deg": phase,
        "fs_hz": fs,
        "range_sel": cycles["range_sel"],
        "pulse_mv": 1e3 * amplitude,
        "free_mv": 1e3 * 2 * abs(free),
        "fit_residual_pct": fit_residual_pct,
        "onset_error_pct": onset_error_pct,
        "samples": count,
    }
    plot_data = {"h": h, "h0": h0, "residue": residue, "pole": pole, "fs": fs}
    return figures, plot_data


# The offset is the DC term of y(n) = c + 2 Re(R p^n) over the recorded cycles. The
# mode is kept when the fit gives a complex pair inside the unit circle and its four
# parameters remove more than MODE_SIGNIFICANCE times their share of the residual
# variance (an F ratio). Otherwise the record has settled below its ripple and c is
# its mean. Either model must leave an rms residual within OFFSET_RESIDUAL_MAX, or
# no figure is printed.
def offset(cycles):
    y = cycles["out"]
    if len(y) < OFFSET_CYCLES:
        raise FitError(f"only {len(y)} cycles recorded, {OFFSET_CYCLES} needed")
    n = np.arange(len(y))

    c = np.mean(y)
    spread = np.sum((y - c) ** 2)
    rms = np.sqrt(spread / len(y))
    modes = 0
    try:
        theta, residual = fit_mode(y, n)
        remainder = residual @ residual
        if (spread - remainder) / 4 > MODE_SIGNIFICANCE * remainder / (len(y) - 5):
            c, rms, modes = theta[0], np.sqrt(remainder / len(y)), 1
    except (FitError, np.linalg.LinAlgError):
        pass
    if rms > OFFSET_RESIDUAL_MAX:
        raise FitError(f"rms residual {1e6 * rms:.1f} uV of the {modes}-mode fit exceeds {1e6 * OFFSET_RESIDUAL_MAX:.0f} uV")

    # out_bp at the end of p1 holds the previous cycle's sample plus the OTA offset
    hold_error = np.mean(cycles["held"][1:] - y[:-1])

    return {
        "out_mv": 1e3 * (c - np.mean(cycles["vcm"])),
        "hold_error_mv": 1e3 * hold_error,
        "modes": modes,
        "fit_residual_uv": 1e6 * rms,
        "fs_hz": cycles["fs"],
        "samples": len(y),
    }


def plot(path, figures, plot_data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    h = plot_data["h"]
    n = np.arange(len(h))
    smooth = np.linspace(0, len(h) - 1, 20 * len(h))
    fitted = 2 * np.real(plot_data["residue"] * plot_data["pole"] ** smooth)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.3), dpi=100)
    left.plot(smooth, fitted, color="tab:blue", linewidth=0.8, label="fitted pole pair")
    left.plot(n, h, ".", color="black", markersize=2.5, label="out_bp at the end of p2")
    left.set_xlabel("clock cycle n")
    left.set_ylabel("h(n)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    # |H(f)| of the fitted pole pair and direct term
    f0, fs = figures["f0_hz"], plot_data["fs"]
    f = np.logspace(np.log10(f0 / 10), np.log10(min(10 * f0, 0.49 * fs)), 400)
    magnitude = abs(response(plot_data["h0"], plot_data["residue"], plot_data["pole"], f, fs))
    right.semilogx(f, 20 * np.log10(magnitude), color="tab:blue", linewidth=0.9)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("|H(f)| (dB)")
    right.set_ylim(-40, 5)
    right.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Q = {figures['q']:.3f}, f0 = {figures['f0_hz']:.1f} Hz, "
                    f"centre gain = {figures['gain_db']:+.3f} dB", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def data_path(given, program):
    """The wrdata file given on the command line, else samples.txt in $SIGNOFF_DIR; None if neither."""
    if given is not None:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: give --data or set SIGNOFF_DIR", file=sys.stderr)
        return None
    return os.path.join(folder, "samples.txt")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="pole fit to out_bp sampled at the end of p2")
    parser.add_argument("mode", choices=["impulse", "offset"])
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--plot", help="PNG of the impulse response and its fit")
    arguments = parser.parse_args(argv)

    path = data_path(arguments.data, "sampled_fit")
    if path is None:
        return 2

    try:
        cycles = sample_cycles(read_samples(path))
        if arguments.mode == "impulse":
            figures, plot_data = impulse(cycles)
            if arguments.plot:
                plot(arguments.plot, figures, plot_data)
        else:
            figures = offset(cycles)
    except (FitError, np.linalg.LinAlgError) as error:
        print(f"sampled_fit {arguments.mode}: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
