import numpy as np

HARMONICS = 5


class RecordError(Exception):
    pass


def tone(record, periods):
    """Complex amplitude of each harmonic of a record that holds exactly `periods` periods.

    Bin k * periods of the DFT holds harmonic k; for a real tone A cos(wt + phi) the result is
    A exp(j phi)."""
    record = np.asarray(record, dtype=float)
    if periods < 1 or len(record) % periods:
        raise RecordError(f"{len(record)} samples do not hold {periods} whole periods")
    per_period = len(record) // periods
    if per_period <= 2 * HARMONICS:
        raise RecordError(f"{per_period} samples a period cannot resolve {HARMONICS} harmonics")
    spectrum = np.fft.rfft(record) * 2 / len(record)
    return {k: spectrum[k * periods] for k in range(1, HARMONICS + 1)}


def thd_dbc(harmonics):
    fundamental = abs(harmonics[1])
    if fundamental == 0:
        raise RecordError("the record has no fundamental")
    rest = sum(abs(value) ** 2 for k, value in harmonics.items() if k > 1)
    return 10 * np.log10(max(rest, 1e-300) / fundamental ** 2)
