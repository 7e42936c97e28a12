# ------------------------------------------------------------------------------
# test_residue.py  Tests of the residue-corrected SNDR
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from flodex.residue import (FIT_RMS_LSB, corrected, corrected_sndr, residues, shaped_noise_share,
                            top_plate_scale)
from flodex.spectrum import power_spectrum, sndr_db

# The sine bench: one cleared conversion, 4 discarded, 64 kept at bin 1 of a
# -1 dBFS tone, band bins 1..4 (OSR 8)
CLEARED = 1
DISCARDED = 4
KEPT = 64
SIGNAL_BIN = 1
BAND_BINS = 4
AMPLITUDE = 10 ** (-1 / 20) * 127.5
SCALE = -0.0061

# Conversions that the correction reads: the kept ones and the two before
FIRST_KEPT = CLEARED + DISCARDED
READ = slice(FIRST_KEPT - 2, FIRST_KEPT + KEPT)
KEPT_ONLY = slice(FIRST_KEPT, FIRST_KEPT + KEPT)

# Signal over white quantization noise (1/12) shaped by (1 - z^-1)^2: 81.2 dB
IDEAL_DB = 10 * np.log10(AMPLITUDE ** 2 / 2 / (shaped_noise_share(8) / 12))

# Over seeds 0..1999 of draw() the corrected figure spans 79.5 to 83.2 dB
# (std 0.49 dB: the variance of 64 residues is itself a random draw, and a
# skewed one, as a low variance reads high), its residue rms 0.79 to 1.22
# times sqrt(1/12), while the plain 64-code figure spans 61.1 to 89.1 dB
# (std 5.0 dB). The bounds below hold all 2000 draws. Over 166 batches of 12
# draws the corrected std stays within 0.27..0.77 dB and the plain one
# within 2.6..7.2 dB.
LOW_DB = IDEAL_DB - 2.0
HIGH_DB = IDEAL_DB + 2.5
RMS_REL = 0.25
DRAWS = range(12)


def tone(seed, n=CLEARED + DISCARDED + KEPT):
    """Centre and sine, in code units, of a -1 dBFS tone at bin 1 with a random phase and offset."""
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi)
    offset = rng.uniform(-0.5, 0.5)
    return 128 + offset, AMPLITUDE * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(n) / KEPT + phase)


def loop(x, wrong=()):
    """Ideal second-order loop from cleared residues: codes y, residues r, loop inputs u.

    Conversions listed in wrong are decided one code high.
    """
    y = np.zeros(x.size, dtype=int)
    r = np.zeros(x.size)
    u = np.zeros(x.size)
    before, last = 0.0, 0.0
    for n, xn in enumerate(x):
        u[n] = xn + 2 * last - before
        y[n] = np.clip(np.floor(u[n]) + (n in wrong), 0, 255)
        r[n] = u[n] - y[n]
        before, last = last, r[n]
    return y, r, u


def readings(y, u, scale=SCALE):
    """Top plates at the first bit trial (DAC at 128) and at the end of the last one."""
    return -scale * (u - 128), scale * (y - u)


def draw(seed, wrong=(), scale=SCALE):
    centre, sine = tone(seed)
    x = centre + sine
    y, r, u = loop(x, wrong)
    v_first, v_end = readings(y, u, scale)
    return x, y, r, v_first, v_end


def figure(y, v_first, v_end):
    r = residues(y[READ], v_first[READ], v_end[READ])
    return corrected_sndr(y[READ], r, SIGNAL_BIN, BAND_BINS)


# ==============================================================================
# Ideal loop
# ==============================================================================

def test_ideal_loop_corrects_to_its_input():
    x, y, r, v_first, v_end = draw(0)
    c = corrected(y[READ], residues(y[READ], v_first[READ], v_end[READ]))
    assert c == pytest.approx(x[KEPT_ONLY], abs=1e-9)
    assert residues(y, v_first, v_end) == pytest.approx(r, abs=1e-9)


def test_ideal_loop_reads_the_shaped_quantization_floor_for_any_phase_and_offset():
    assert IDEAL_DB == pytest.approx(81.2, abs=0.05)
    figures, plain = [], []
    for seed in DRAWS:
        _, y, _, v_first, v_end = draw(seed)
        result = figure(y, v_first, v_end)
        assert LOW_DB < result["sndr_db"] < HIGH_DB
        assert result["circuit_db"] > 250
        assert result["residue_rms_lsb"] == pytest.approx(np.sqrt(1 / 12), rel=RMS_REL)
        figures.append(result["sndr_db"])
        plain.append(sndr_db(y[KEPT_ONLY].astype(float), SIGNAL_BIN, BAND_BINS))
    assert np.std(figures) < 1.0
    assert np.std(plain) > 2.0


def test_wrong_decisions_stay_in_the_figure():
    _, y, r, v_first, v_end = draw(3)
    wrong = range(FIRST_KEPT + 3, FIRST_KEPT + KEPT, 8)
    _, y_wrong, r_wrong, first_wrong, end_wrong = draw(3, wrong)
    right = figure(y, v_first, v_end)
    result = figure(y_wrong, first_wrong, end_wrong)
    # The codes still correct to the input, but the residues spread wider:
    # by 1.17 times at least over seeds 0..299, for a drop of 1.3 dB at least.
    assert result["circuit_db"] > 250
    assert result["residue_rms_lsb"] == pytest.approx(np.std(r_wrong[KEPT_ONLY]), rel=1e-9)
    assert result["residue_rms_lsb"] > 1.1 * right["residue_rms_lsb"]
    signal = AMPLITUDE ** 2 / 2
    expected = 10 * np.log10(signal / (np.var(r_wrong[KEPT_ONLY]) * shaped_noise_share(8)))
    assert result["quantization_db"] == pytest.approx(expected, abs=1e-6)
    assert result["sndr_db"] < right["sndr_db"] - 1


# ==============================================================================
# Known circuit errors
# ==============================================================================

def test_smooth_compression_reads_its_third_harmonic():
    # x' = s - k s^3 with k A^3 = 1 drops each peak by one code and puts
    # A^3 k / 4 = 0.25 LSB at bin 3 and 3/4 LSB off the fundamental.
    centre, sine = tone(5)
    k = 1 / AMPLITUDE ** 3
    y, r, u = loop(centre + sine - k * sine ** 3)
    result = figure(y, *readings(y, u))
    signal = (AMPLITUDE - 0.75) ** 2 / 2
    harmonic = 0.25 ** 2 / 2
    quantization = np.var(r[KEPT_ONLY]) * shaped_noise_share(8)
    assert result["circuit_db"] == pytest.approx(10 * np.log10(signal / harmonic), abs=1e-6)
    assert result["sndr_db"] == pytest.approx(10 * np.log10(signal / (harmonic + quantization)), abs=1e-6)
    assert result["sndr_db"] < IDEAL_DB - 25


def test_flattened_peaks_read_the_harmonics_of_the_known_distortion():
    # Each peak one code nearer the centre wherever the tone is above 0.95 A
    centre, sine = tone(6)
    distortion = -np.sign(sine) * (np.abs(sine) > 0.95 * AMPLITUDE)
    y, r, u = loop(centre + sine + distortion)
    result = figure(y, *readings(y, u))
    kept = distortion[KEPT_ONLY]
    power = 2 * power_spectrum(sine[KEPT_ONLY] + kept) / KEPT ** 2
    signal = power[SIGNAL_BIN]
    known = (2 * power_spectrum(kept) / KEPT ** 2)[SIGNAL_BIN + 1:BAND_BINS + 1].sum()
    quantization = np.var(r[KEPT_ONLY]) * shaped_noise_share(8)
    assert known > 0
    assert result["sndr_db"] == pytest.approx(10 * np.log10(signal / (known + quantization)), abs=1e-6)
    assert result["sndr_db"] < IDEAL_DB - 20


# ==============================================================================
# Wrong residue sign or scale
# ==============================================================================

def test_swapped_residue_sign_is_caught():
    # Over 2000 draws the swap drops the figure by 2.2 dB at least, 14.7 dB
    # at the median; the error of c alone falls from rounding level to the
    # codes' own shaped noise.
    for seed in DRAWS:
        _, y, _, v_first, v_end = draw(seed)
        r = residues(y[READ], v_first[READ], v_end[READ])
        right = corrected_sndr(y[READ], r, SIGNAL_BIN, BAND_BINS)
        swapped = corrected_sndr(y[READ], -r, SIGNAL_BIN, BAND_BINS)
        assert swapped["sndr_db"] < right["sndr_db"] - 2
        assert swapped["circuit_db"] < 90


def test_doubled_residue_scale_is_caught():
    # Four times the residue variance alone costs 6 dB, and the error of c
    # alone is then the plain codes' own, 89.1 dB at most over 2000 draws.
    for seed in DRAWS:
        _, y, _, v_first, v_end = draw(seed)
        r = residues(y[READ], v_first[READ], v_end[READ])
        right = corrected_sndr(y[READ], r, SIGNAL_BIN, BAND_BINS)
        doubled = corrected_sndr(y[READ], 2 * r, SIGNAL_BIN, BAND_BINS)
        assert doubled["sndr_db"] < right["sndr_db"] - 6
        assert doubled["circuit_db"] < 95


def test_halved_residue_scale_shows_in_the_circuit_error_only():
    # Half the residue leaves half the shaped error in c but quarters var(r),
    # so the figure can read up to 5.4 dB high (2000 draws); the error of c
    # alone, at most 95 dB then, is what shows it.
    _, y, _, v_first, v_end = draw(1)
    r = residues(y[READ], v_first[READ], v_end[READ])
    halved = corrected_sndr(y[READ], r / 2, SIGNAL_BIN, BAND_BINS)
    assert halved["circuit_db"] < 100


@pytest.mark.parametrize("scale", [SCALE, -SCALE, 0.0123])
def test_scale_is_recovered_from_noisy_readings(scale):
    _, y, r, v_first, v_end = draw(2, scale=scale)
    noise = np.random.default_rng(11).normal(0, 0.02 * abs(scale), (2, y.size))
    found = top_plate_scale(y, v_first + noise[0], v_end + noise[1])
    assert found == pytest.approx(scale, rel=1e-3)
    assert top_plate_scale(y, 2 * v_first, 2 * v_end) == pytest.approx(2 * scale, rel=1e-12)
    assert residues(y, v_first, v_end) == pytest.approx(r, abs=1e-9)


@pytest.mark.parametrize("gain", [0.5, 2.0, -1.0])
def test_residue_read_at_another_gain_fails_the_fit(gain):
    _, y, _, v_first, v_end = draw(4)
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, gain * v_end)


def test_reading_offset_shifts_every_residue_alike():
    # A constant offset of v_end moves every r by the same amount, which the
    # correction and var(r) both ignore.
    _, y, _, v_first, v_end = draw(4)
    right = figure(y, v_first, v_end)
    shifted = figure(y, v_first, v_end + FIT_RMS_LSB / 2 * SCALE)
    assert shifted["sndr_db"] == pytest.approx(right["sndr_db"], abs=0.01)
    assert shifted["residue_rms_lsb"] == pytest.approx(right["residue_rms_lsb"], rel=1e-3)


def test_scale_is_fitted_on_held_conversions_only():
    # Charge lost by a plate below ground moves v_end of those conversions
    # off the relation; marked as not held, they leave the fit alone.
    _, y, _, v_first, v_end = draw(5)
    leaky = np.zeros(y.size, dtype=bool)
    leaky[10:14] = True
    lost = v_end + leaky * 2.0 * SCALE
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, lost)
    assert top_plate_scale(y, v_first, lost, held=~leaky) == pytest.approx(SCALE, rel=1e-9)


def test_too_few_held_conversions_fail():
    _, y, _, v_first, v_end = draw(5)
    held = np.zeros(y.size, dtype=bool)
    held[:3] = True
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, v_end, held=held)
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, v_end, held=held[:-1])


def test_fit_limit_sits_between_reading_noise_and_garbage():
    _, y, _, v_first, v_end = draw(4)
    rng = np.random.default_rng(12)
    top_plate_scale(y, v_first, v_end + rng.normal(0, FIT_RMS_LSB / 2 * abs(SCALE), y.size))
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, v_end + rng.normal(0, 2 * FIT_RMS_LSB * abs(SCALE), y.size))


# ==============================================================================
# Alignment and picks
# ==============================================================================

def test_correction_is_aligned_to_the_code_two_conversions_on():
    codes = np.arange(100, 110)
    assert list(corrected(codes, np.zeros(10))) == list(codes[2:])
    impulse = np.zeros(10)
    impulse[4] = 1.0
    assert list(corrected(codes, impulse) - codes[2:]) == [0, 0, 1, -2, 1, 0, 0, 0]


def test_residue_spread_counts_the_kept_conversions_only():
    _, y, r, v_first, v_end = draw(7)
    r = residues(y[READ], v_first[READ], v_end[READ])
    r[:2] = [5.0, -5.0]
    result = corrected_sndr(y[READ], r, SIGNAL_BIN, BAND_BINS)
    assert result["residue_rms_lsb"] == pytest.approx(np.std(r[2:]), rel=1e-12)
    assert result["residue_rms_lsb"] < 0.5


def two_tones(first, second, second_bin=2, n=KEPT + 2):
    """Codes and residues whose correction is exactly two tones, at bins 1 and second_bin.

    The residues carry the rounding to codes, so c holds no other error.
    """
    k = np.arange(n) - 2
    target = 128 + first * np.sin(2 * np.pi * k / KEPT) + second * np.sin(2 * np.pi * second_bin * k / KEPT + 1)
    codes = np.round(target)
    r = np.zeros(n)
    for m in range(2, n):
        r[m] = target[m] - codes[m] + 2 * r[m - 1] - r[m - 2]
    return codes, r


@pytest.mark.parametrize("first, second, signal_bin, expected", [
    (100, 10, 1, 20.0), (10, 100, 2, 20.0), (100, 10, 2, -20.0), (10, 100, 1, -20.0)])
def test_signal_bin_is_picked_and_the_other_counted(first, second, signal_bin, expected):
    codes, r = two_tones(first, second)
    assert corrected_sndr(codes, r, signal_bin, BAND_BINS)["circuit_db"] == pytest.approx(expected, abs=1e-6)


def test_band_edge_counts_its_own_bin_and_none_above():
    codes, r = two_tones(100, 10, second_bin=3)
    assert corrected_sndr(codes, r, SIGNAL_BIN, 3)["circuit_db"] == pytest.approx(20.0, abs=1e-6)
    assert corrected_sndr(codes, r, SIGNAL_BIN, 2)["circuit_db"] > 200


@pytest.mark.parametrize("signal_bin, band_bins", [(5, 4), (0, 4), (1, 32), (1, 0)])
def test_signal_bin_outside_the_band_fails(signal_bin, band_bins):
    with pytest.raises(ValueError):
        corrected_sndr(*two_tones(100, 10), signal_bin, band_bins)


@pytest.mark.parametrize("signal_bin, band_bins", [(4, 4), (1, 31)])
def test_signal_bin_at_the_band_edge_passes(signal_bin, band_bins):
    corrected_sndr(*two_tones(100, 10), signal_bin, band_bins)


def test_shaped_noise_share_falls_with_osr():
    # At OSR 1 the whole of |1 - e^-jw|^4, mean 6, is in band.
    assert shaped_noise_share(1) == pytest.approx(6.0)
    assert shaped_noise_share(16) < shaped_noise_share(8) / 20


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_mismatched_lengths_fail():
    _, y, r, v_first, v_end = draw(8)
    with pytest.raises(ValueError):
        top_plate_scale(y[:-1], v_first, v_end)
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, v_end[:-1])
    with pytest.raises(ValueError):
        corrected(y, r[:-1])
    with pytest.raises(ValueError):
        corrected_sndr(y[READ], r[READ][1:], SIGNAL_BIN, BAND_BINS)


@pytest.mark.parametrize("which", ["codes", "v_first", "v_end"])
def test_non_finite_reading_fails(which):
    _, y, _, v_first, v_end = draw(8)
    record = {"codes": y.astype(float), "v_first": v_first, "v_end": v_end}
    record[which][10] = np.nan
    with pytest.raises(ValueError):
        top_plate_scale(record["codes"], record["v_first"], record["v_end"])


def test_non_finite_residue_fails():
    _, y, r, _, _ = draw(8)
    r[20] = np.inf
    with pytest.raises(ValueError):
        corrected_sndr(y[READ], r[READ], SIGNAL_BIN, BAND_BINS)


def test_short_records_fail():
    _, y, r, v_first, v_end = draw(8)
    with pytest.raises(ValueError):
        top_plate_scale(y[:3], v_first[:3], v_end[:3])
    top_plate_scale(y[:4], v_first[:4], v_end[:4])
    with pytest.raises(ValueError):
        corrected(y[:2], r[:2])
    with pytest.raises(ValueError):
        corrected_sndr(y[:9], r[:9], SIGNAL_BIN, 1)


def test_codes_stuck_at_mid_scale_fail():
    u = 128 + np.random.default_rng(9).uniform(0, 1, 20)
    y = np.full(20, 128)
    with pytest.raises(ValueError):
        top_plate_scale(y, *readings(y, u))


def test_silent_top_plates_fail():
    _, y, _, _, _ = draw(8)
    with pytest.raises(ValueError):
        top_plate_scale(y, np.zeros(y.size), np.zeros(y.size))


@pytest.mark.parametrize("bad", [256, -1, 127.5])
def test_codes_outside_the_quantizer_fail(bad):
    _, y, r, v_first, v_end = draw(8)
    y = y.astype(float)
    y[10] = bad
    with pytest.raises(ValueError):
        top_plate_scale(y, v_first, v_end)
    with pytest.raises(ValueError):
        corrected(y, r)


def test_flat_record_with_no_residue_fails():
    with pytest.raises(ValueError):
        corrected_sndr(np.full(KEPT + 2, 128), np.zeros(KEPT + 2), SIGNAL_BIN, BAND_BINS)
