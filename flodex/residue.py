# ------------------------------------------------------------------------------
# residue.py  Residue-corrected SNDR of a short coherent record
# ------------------------------------------------------------------------------

# With the final residue r(n) = u(n) - y(n) of each conversion, in code units,
#
#     c(n) = y(n) + r(n) - 2 r(n-1) + r(n-2)
#
# is the loop's input x(n) exactly for an ideal loop, whatever its decisions:
# the correction takes out the shaped quantization error and keeps the
# circuit's own errors (coefficient error, leak, settling, integration). The
# top plates hold Vt = a (D - u) during a conversion, D the DAC level relative
# to code 128, so the first bit trial reads v_first = -a (u - 128) and the end
# of the last one reads v_end = a (y - u) = -a r.

import numpy as np

from flodex.spectrum import power_spectrum

MID_CODE = 128
TOP_CODE = 255
MIN_CONVERSIONS = 4

# v_end - v_first = a (y - 128) holds while the top plates keep their charge
# through the bit trials. On the level conversions of adc_dc at tt and ff it
# held to under 0.001 LSB, while the +1.0 V conversions at ff, whose plates
# dip to -0.24 V where the off switches conduct, missed it by about 2 LSB.
# The scale is therefore fitted on the conversions whose plates stay held, and
# a worse fit than a tenth of an LSB rms among them means that the readings
# are not the ones the formula assumes (wrong node, mistimed read, residue
# read at another gain).
FIT_RMS_LSB = 0.1

# Residues before the first kept code that the correction reaches back to
HISTORY = 2


def _record(values, name):
    x = np.asarray(values, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{name} must be a 1-D record, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name} holds a non-finite value")
    return x


def _codes(codes):
    y = _record(codes, "codes")
    if np.any(y != np.round(y)) or np.any(y < 0) or np.any(y > TOP_CODE):
        raise ValueError(f"codes must be whole numbers in 0..{TOP_CODE}")
    return y


def _same_length(*records):
    if len({x.size for x in records}) != 1:
        raise ValueError(f"records of unequal length: {[x.size for x in records]}")


def top_plate_scale(codes, v_first, v_end, held=None):
    """Top-plate volts per code unit, a, from v_end - v_first = a (y - 128).

    Least squares through the origin over the conversions marked held (all by
    default). Fails when fewer than MIN_CONVERSIONS are held, when their codes
    never leave 128, or when their readings miss the relation by more than
    FIT_RMS_LSB rms.
    """
    y = _codes(codes)
    first = _record(v_first, "v_first")
    end = _record(v_end, "v_end")
    _same_length(y, first, end)
    if held is None:
        held = np.ones(y.size, dtype=bool)
    held = np.asarray(held, dtype=bool)
    _same_length(y, held)
    if np.count_nonzero(held) < MIN_CONVERSIONS:
        raise ValueError(f"{np.count_nonzero(held)} held conversions, need at least {MIN_CONVERSIONS} for the fit")
    lever = (y - MID_CODE)[held]
    if not np.any(lever):
        raise ValueError("every held code is 128, so the record has no lever arm for the scale")
    swing = (end - first)[held]
    scale = np.dot(lever, swing) / np.dot(lever, lever)
    if scale == 0:
        raise ValueError("the top plates do not move with the code")
    miss = (swing - scale * lever) / abs(scale)
    rms = np.sqrt(np.mean(miss ** 2))
    if rms > FIT_RMS_LSB:
        raise ValueError(f"readings miss v_end - v_first = a (y - 128) by {rms:.3f} LSB rms "
                         f"(mean {miss.mean():+.3f} LSB), limit {FIT_RMS_LSB} LSB")
    return scale


def residues(codes, v_first, v_end, held=None):
    """Final residue r(n) = -v_end(n) / a of each conversion, in code units."""
    return -_record(v_end, "v_end") / top_plate_scale(codes, v_first, v_end, held)


def corrected(codes, r):
    """c(n) = y(n) + r(n) - 2 r(n-1) + r(n-2); c[i] belongs to codes[i + 2]."""
    y = _codes(codes)
    r = _record(r, "r")
    _same_length(y, r)
    if y.size <= HISTORY:
        raise ValueError(f"{y.size} conversions, need more than {HISTORY}")
    return y[HISTORY:] + r[HISTORY:] - 2 * r[1:-1] + r[:-2]


def shaped_noise_share(osr):
    """In-band share of white noise through (1 - z^-1)^2: (6W - 8 sin W + sin 2W) / pi, W = pi/OSR."""
    w = np.pi / osr
    return (6 * w - 8 * np.sin(w) + np.sin(2 * w)) / np.pi


def _db(signal, noise):
    return np.inf if noise == 0 else 10 * np.log10(signal / noise)


def corrected_sndr(codes, r, signal_bin, band_bins):
    """SNDR of the residue-corrected record against its error and the shaped quantization noise.

    codes and r hold the kept record and the two conversions before it, so c
    covers exactly the kept codes. Powers are mean squares of a rectangular
    FFT of c with its mean removed. The shaped quantization noise is the kept
    residues' own variance through (1 - z^-1)^2 over bins 1..band_bins, so
    wrong decisions stay in the figure. OSR = N / (2 band_bins).
    """
    c = corrected(codes, r)
    n = c.size
    if not 1 <= signal_bin <= band_bins < n / 2:
        raise ValueError(f"need 1 <= signal bin {signal_bin} <= band edge {band_bins} < {n / 2:g}")
    power = 2 * power_spectrum(c) / n ** 2
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError("no power in the signal bin")
    error = np.delete(power[1:band_bins + 1], signal_bin - 1).sum()
    kept = _record(r, "r")[HISTORY:]
    quantization = np.var(kept) * shaped_noise_share(n / (2 * band_bins))
    if error + quantization <= 0:
        raise ValueError("no error and no residue in the band, so SNDR is undefined")
    return {
        "sndr_db": _db(signal, error + quantization),
        "circuit_db": _db(signal, error),
        "quantization_db": _db(signal, quantization),
        "residue_rms_lsb": np.sqrt(np.var(kept)),
    }
