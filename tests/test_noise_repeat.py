"""kT/C noise that repeats: every FFT deck's source is TRRANDOM after a `setseed` derived from the spec
seed and the deck's identity, so the same deck gives the same RESULT lines in every process; the .noise
sizing integrates the held source's sinc^2 shape (checked here against the exact variance of held values
through an RC, and in test_ktc.py / test_sampler.py against .noise on the static case)."""
import copy
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from fullrate import ROOT, flip, sim, trackhold as th
from fullrate import sampler as sd

TT = {"process": "tt", "temp": 27.0, "vdd": 1.8}
SS = {"process": "ss", "temp": 125.0, "vdd": 1.62}


def _held_rc_variance(nt: float, tau: float, phases: int = 400, cells: int = 200) -> float:
    """Exact output variance (unit source variance) of values held for nt each through R-C of time
    constant tau, averaged over the sampling instant's position u*nt in its cell: the current cell weighs
    1 - exp(-u nt/tau), the one j cells back exp(-(u + j - 1) nt/tau) - exp(-(u + j) nt/tau)."""
    v = []
    for u in (np.arange(phases) + 0.5) / phases:
        w0 = 1 - math.exp(-u * nt / tau)
        j = np.arange(1, cells)
        wj = np.exp(-(u + j - 1) * nt / tau) - np.exp(-(u + j) * nt / tau)
        v.append(w0 ** 2 + np.sum(wj ** 2))
    return float(np.mean(v))


@pytest.mark.parametrize("tau_over_nt", [0.04, 0.3, 1.0])
def test_held_noise_gain_is_the_held_sources_variance(tau_over_nt):
    """held_noise_gain (the sizing's integral) against the exact phase-averaged variance of held values
    through an RC, from the hold path's tau/NT (about 0.04) to a slow transmission gate (1); the
    linearly interpolated shape (sinc^4, the old TRNOISE sizing) is far off where the cells are long."""
    nt = th.NT_NOISE
    tau = tau_over_nt * nt
    f = np.logspace(3, 13, 40001)
    h2 = 1 / (1 + (2 * math.pi * f * tau) ** 2)
    exact = _held_rc_variance(nt, tau)
    assert th.held_noise_gain(f, h2, nt) == pytest.approx(exact, rel=0.01)
    if tau_over_nt < 0.1:
        interp = float(np.trapezoid(2 * nt * np.sinc(f * nt) ** 4 * h2, f))
        assert abs(interp / exact - 1) > 0.2


def test_noise_seed_is_stable_and_per_deck():
    s = th.noise_seed(20261216, "holdfft", "bootstrap", "tt_27C_1p80V")
    assert s == th.noise_seed(20261216, "holdfft", "bootstrap", "tt_27C_1p80V")
    assert 1 <= s <= 2 ** 31 - 1
    others = {th.noise_seed(20261216, "holdfft", "bootstrap", "ss_125C_1p62V"),
              th.noise_seed(20261216, "holdfft", "tgate", "tt_27C_1p80V"),
              th.noise_seed(20261216, "flipfft", "tt_27C_1p80V"),
              th.noise_seed(20261217, "holdfft", "bootstrap", "tt_27C_1p80V")}
    assert s not in others and len(others) == 4
    # the same number in a fresh process with another hash seed (CRC-32, never hash())
    code = "from fullrate import trackhold as th; print(th.noise_seed(20261216, 'holdfft', 'bootstrap', 'tt_27C_1p80V'))"
    p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                       env={**__import__("os").environ, "PYTHONHASHSEED": "random"})
    assert p.returncode == 0 and int(p.stdout) == s, p.stderr


def _noise_lines(text: str) -> tuple[str, str]:
    src = re.search(r"(?m)^Vn\w* .*$", text)
    seed = re.search(r"(?m)^setseed (\d+)$", text)
    assert src and seed, "deck without a kT/C source or without setseed"
    return src.group(0), seed.group(1)


def test_every_fft_deck_seeds_a_trrandom_source(sized):
    """Hold path, flip-around and sampler decks: TRRANDOM (never TRNOISE) after a setseed that depends
    on the corner; the same call renders byte-identical text."""
    s, sz = sized
    texts = {}
    for c in (TT, SS):
        j, _ = th.fft_job(s, sz, "bootstrap", c, tag="seedcheck", noise_na=60e-6)
        texts[("th", c["process"])] = j.deck.read_text()
        again = th.fft_job(s, sz, "bootstrap", c, tag="seedcheck", noise_na=60e-6)[0].deck.read_text()
        assert again == texts[("th", c["process"])]
        fj = flip.fft_job(s, c, th.render_cell("bootstrap", sz["bootstrap"], th.THDIR / "seedcheck.spice"),
                          cell="th_bootstrap", tag="seedcheck", noise_na=60e-6, probe=False)
        texts[("flip", c["process"])] = fj.deck.read_text()
        j, _ = sd.fft_job(s, sd.size_sampler(s), "bootstrap", c, tag="seedcheck", noise_na=60e-6, npts=2)
        texts[("sd", c["process"])] = j.deck.read_text()
    for k, t in texts.items():
        assert "TRNOISE" not in t.upper(), k
        src, seed = _noise_lines(t)
        assert "TRRANDOM(2 " in src, (k, src)
        assert t.index("setseed") < t.index("\ntran "), k
    for b in ("th", "flip", "sd"):
        assert _noise_lines(texts[(b, "tt")])[1] != _noise_lines(texts[(b, "ss")])[1], b


def _result_lines(res: sim.Result) -> list[str]:
    return re.findall(r"(?m)^RESULT .*$", res.log.read_text())


@pytest.mark.slow
def test_fft_deck_repeats_across_processes(sized):
    """The noise-dominated hold-path deck (bootstrapped switch alone, 70 dB at tt, kT/C sized from
    .noise) rendered in two folders and run by two ngspice processes prints identical RESULT lines;
    the spec seed + 1 draws other noise (the comparison can fail)."""
    s, sz = sized
    nj = th.noise_job(s, sz, "bootstrap", TT)
    r = sim.run_all([nj], quiet=True)[nj.name]
    assert r.ok, r.error
    na = th.ktc_from_noise(r, TT["temp"])["na"]
    s2 = copy.deepcopy(s)
    s2["seed"] += 1
    ja, _ = th.fft_job(s, sz, "bootstrap", TT, tag="repeat_a", noise_na=na)
    jb, _ = th.fft_job(s, sz, "bootstrap", TT, tag="repeat_b", noise_na=na)
    jc, _ = th.fft_job(s2, sz, "bootstrap", TT, tag="repeat_c", noise_na=na)
    rr = sim.run_all([ja, jb, jc], quiet=True)
    assert all(rr[j.name].ok for j in (ja, jb, jc)), {k: v.error for k, v in rr.items()}
    la, lb, lc = (_result_lines(rr[j.name]) for j in (ja, jb, jc))
    n = s["hold"]["npts"]
    assert len(la) > n and la == lb
    xa, xc = (th.samples_of(rr[j.name], n) for j in (ja, jc))
    d = xa - xc
    assert np.sum(d != 0) > n / 2 and d.std() > 0.5 * na, d.std()
    sndr = [th.fft_metrics(th.samples_of(rr[j.name], n), s["hold"]["cycles"])["sndr"] for j in (ja, jb)]
    assert sndr[0] == sndr[1]
