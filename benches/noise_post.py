"""Transient second value of the noise bench from the record that benches/noise.sp writes."""

import math
from pathlib import Path

import numpy as np

import tran_post
from tran_post import PostError, read_values, read_waveforms, value

BAND = (10e3, 10e6)  # Hz
# A factor of 2 in power moves the rms by -29 % or +41 %. The 10 % tolerance
# is seven times the 1.43 % spread of the 200 us record at tt, and a record
# whose spread is over a quarter of it is refused.
TOLERANCE = 0.10
SPREAD_SHARE = 0.25


# SPECTRUM

def band_bins(time, band):
    """Record length and the FFT bins from one band edge to the other.

    The record must be evenly sampled and hold a whole number of periods of
    the lower edge, so that both edges fall on bins. Its repeated last
    sample is not counted. The edge bins weigh half, so the sum spans
    exactly the band.
    """
    if len(time) < 3:
        raise PostError(f"{len(time)} samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise PostError("the record is not sampled evenly")
    count = len(time) - 1
    length = count * step
    low, high = (edge * length for edge in band)
    if abs(low - round(low)) > 1e-6 or abs(high - round(high)) > 1e-6 or round(low) < 1:
        raise PostError(f"a record of {length:.6g} s puts the band edges between bins")
    if 2 * round(high) >= count:
        raise PostError(f"a step of {step:.3g} s does not reach {band[1]:.3g} Hz")
    bins = np.arange(round(low), round(high) + 1)
    weights = np.ones(len(bins))
    weights[[0, -1]] = 0.5
    return length, bins, weights


def band_power(time, trace, band=BAND, grid=0.0):
    """Power of `trace` in the band, from one FFT of the mean-free record.

    With `grid` set, every bin is divided by sinc^4(f grid), the shape that
    the linear interpolation of a trnoise source puts on the signal between
    its samples.
    """
    length, bins, weights = band_bins(time, band)
    samples = trace[:-1] - np.mean(trace[:-1])
    power = 2 * np.abs(np.fft.rfft(samples)[bins] / len(samples)) ** 2
    if grid:
        power /= np.sinc(bins / length * grid) ** 4
    total = np.sum(weights * power)
    if not total > 0:
        raise PostError("the record has no power in the band")
    return total


def degrees_of_freedom(time, frequency, density, band=BAND):
    """Degrees of freedom of the band power of a Gaussian record whose
    density has the shape of `density`.

    Each bin is chi-squared with two, and the weighted sum has
    2 (sum w S)^2 / sum (w S)^2 (Satterthwaite), with S read from the
    density at each bin.
    """
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise PostError("the noise density is not positive everywhere")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise PostError(f"the noise density spans {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz, not the band")
    length, bins, weights = band_bins(time, band)
    shape = weights * np.exp(np.interp(np.log(bins / length), np.log(frequency), 2 * np.log(density)))
    return 2 * np.sum(shape) ** 2 / np.sum(shape**2)


def spread(freedom):
    """1-sigma relative spread of an rms with `freedom` degrees of freedom."""
    return 1 / math.sqrt(2 * freedom)


# FIGURES

def figures(folder):
    folder = Path(folder)
    meta = folder / "noise_meta.txt"
    values = read_values(meta)
    expected = value(values, "vn_out_uvrms", meta)
    if not expected > 0:
        raise PostError(f"{meta}: .noise gave no output noise")
    if value(values, "fit", meta) != 1:
        raise PostError(f"{meta}: the input noise density is neither white nor white plus 1/f^alpha, "
                        "so no trnoise source was sized")
    grid = value(values, "nt_s", meta)

    time, (output, differential) = read_waveforms(folder / "noise_tran.txt", 2)
    frequency, (density,) = read_waveforms(folder / "noise_density.txt", 1)
    freedom = degrees_of_freedom(time, frequency, density)
    printed = {}
    printed["vn_tran_out_uvrms"] = 1e6 * math.sqrt(band_power(time, output, grid=grid))
    # The input is read at the trnoise grid itself, where its samples are
    # trnoise's own and carry no interpolation shape.
    printed["vn_tran_in_uvrms"] = 1e6 * math.sqrt(band_power(time, differential))
    printed["vn_tran_dof"] = freedom
    printed["vn_tran_spread_pct"] = 100 * spread(freedom)
    printed["vn_tran_gap_signed_pct"] = 100 * (printed["vn_tran_out_uvrms"] - expected) / expected
    printed["vn_tran_gap_pct"] = abs(printed["vn_tran_gap_signed_pct"])

    if spread(freedom) > SPREAD_SHARE * TOLERANCE:
        raise PostError(f"{freedom:.0f} degrees of freedom give {100 * spread(freedom):.2f} % of spread, "
                        f"too much against the {100 * TOLERANCE:.0f} % tolerance")
    if printed["vn_tran_gap_pct"] > 100 * TOLERANCE:
        raise PostError(f"output noise {printed['vn_tran_out_uvrms']:.2f} uVrms by transient but "
                        f"{expected:.2f} uVrms by .noise, {printed['vn_tran_gap_signed_pct']:+.1f} %, "
                        f"beyond {100 * TOLERANCE:.0f} %")

    if value(values, "found", meta) != 1:
        printed = {f"fallback_{name}": number for name, number in printed.items()}
    return printed


def main():
    tran_post.main(figures, "noise_post")


if __name__ == "__main__":
    main()
