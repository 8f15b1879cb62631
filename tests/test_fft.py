"""fft_metrics on synthetic coherent sines with known harmonic and noise content."""
import math

import numpy as np
import pytest

from fullrate.trackhold import fft_metrics

N, M = 64, 31


def tone(a=0.4, h=None, dc=0.7, noise=0.0, seed=1):
    k = np.arange(N)
    x = dc + a * np.sin(2 * np.pi * M * k / N + 0.3)
    for order, amp in (h or {}).items():
        x += amp * np.sin(2 * np.pi * order * M * k / N + 0.1 * order)
    if noise:
        x += np.random.default_rng(seed).normal(0, noise, N)
    return x


def test_harmonic_bins_and_thd():
    # 3rd harmonic at -60 dBc folds to bin 93 mod 64 = 29; 2nd at -70 dBc folds to bin 2
    m = fft_metrics(tone(h={3: 0.4e-3, 2: 0.4 * 10 ** (-70 / 20)}), M)
    thd = 10 * math.log10(1e-6 + 1e-7)
    assert m["thd"] == pytest.approx(thd, abs=0.01)
    assert m["sfdr"] == pytest.approx(60.0, abs=0.01)
    assert m["sndr"] == pytest.approx(-thd, abs=0.01)   # no noise: SNDR = -THD
    assert m["amp"] == pytest.approx(0.4, rel=1e-9)


def test_sndr_with_white_noise():
    # N(0, s) noise: power s^2 spread evenly over N bins; DC (1/N) and the signal bin (2/N, one-sided)
    # are not counted as noise, so the mean noise-to-signal ratio is s^2 (N-3)/N / (a^2/2)
    s = 1e-3
    nsr = [10 ** (-fft_metrics(tone(noise=s, seed=i), M)["sndr"] / 10) for i in range(400)]
    expect = 10 * math.log10((0.4 ** 2 / 2) / (s ** 2 * (N - 3) / N))
    assert -10 * math.log10(np.mean(nsr)) == pytest.approx(expect, abs=0.25)
    enob = fft_metrics(tone(noise=s), M)
    assert enob["enob"] == pytest.approx((enob["sndr"] - 1.76) / 6.02)


def test_wrong_bin_or_window_is_caught():
    # a tone off the analysed bin (cycles 29 instead of 31) must read as a terrible SNDR at bin 31
    k = np.arange(N)
    x = 0.4 * np.sin(2 * np.pi * 29 * k / N)
    assert fft_metrics(x, M)["sndr"] < -100
    with pytest.raises(ValueError):
        fft_metrics(x, 32)          # not coprime with 64: not coherent
