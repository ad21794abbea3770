"""Total harmonic distortion of coherent held samples."""

import numpy as np

from figures import MeasurementError

HARMONICS = range(2, 10)


def harmonic_bins(length, cycles):
    """Bins of the fundamental and of harmonics 2 to 9, folded into the first Nyquist zone."""
    if length < 2 or cycles < 1 or np.gcd(length, cycles) != 1:
        raise MeasurementError(f"{cycles} cycles in {length} samples are not coherent (they share a factor)")
    bins = []
    for harmonic in (1, *HARMONICS):
        folded = harmonic * cycles % length
        bins.append(min(folded, length - folded))
    if len(set(bins)) != len(bins) or 0 in bins or length / 2 in bins:
        raise MeasurementError(f"with {cycles} cycles in {length} samples the harmonics fall on shared bins {bins}")
    return bins[0], bins[1:]


def record_cycles(tone, periods, length):
    """Whole cycles of a tone in length samples, one a clk period; the record must be coherent."""
    periods = np.asarray(periods, float)
    if not tone > 0 or periods.size == 0 or not np.all(periods > 0) or not np.all(np.isfinite(periods)):
        raise MeasurementError(f"a tone of {tone} Hz sampled every {periods[:1]} s gives no cycle count")
    if np.ptp(periods) > 1e-3 * np.median(periods):
        raise MeasurementError(f"the clk periods of the THD record differ by {np.ptp(periods):.3g} s, so its samples are not evenly spaced")
    cycles = tone * length * np.median(periods)
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"a tone of {tone:.6g} Hz makes {cycles:.4f} cycles in {length} samples, not a whole number")
    return int(round(cycles))


def thd_dbc(samples, cycles=7, length=64):
    """THD in dBc: the power of harmonics 2 to 9 over that of the fundamental."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) != length:
        raise MeasurementError(f"the THD record holds {samples.size} samples, not {length}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the THD record holds a NaN or infinity")
    fundamental, harmonics = harmonic_bins(length, cycles)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    total = power[1:].sum()
    if total == 0 or power[fundamental] < 0.01 * total:
        raise MeasurementError(f"the fundamental (bin {fundamental}) is absent from the THD record")
    return 10 * np.log10(power[harmonics].sum() / power[fundamental])


def noise_ratio(sigma, amplitude, length=64, harmonics=len(HARMONICS)):
    """Expected power of white noise of sigma rms in the harmonic bins, over the fundamental's.

    Each bin of a length-point spectrum holds length * sigma^2 of it on average, and a tone of
    the given amplitude (length * amplitude / 2)^2.
    """
    if not sigma >= 0 or not amplitude > 0:
        raise MeasurementError(f"noise of {sigma} A against a tone of {amplitude} A gives no ratio")
    return 4 * harmonics * sigma**2 / (length * amplitude**2)


def thd_with_noise(thd, sigma, amplitude, length=64):
    """THD in dBc that one record of length samples would show with white noise of sigma rms on every sample."""
    if not np.isfinite(thd):
        raise MeasurementError(f"a THD of {thd} dBc takes no noise")
    return 10 * np.log10(10 ** (thd / 10) + noise_ratio(sigma, amplitude, length))
