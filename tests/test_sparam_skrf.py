# S-parameter extraction against scikit-rf

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

# Import at the top, so a missing scikit-rf fails the run instead of skipping it
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "sparam.tcl"
POINTS = ROOT / "tests" / "sparam_points.tcl"
CASES = ROOT / "tests" / "cases"

FILES = [
    "ngspice",
    "thru.s2p",
    "matched_pad_6db.s2p",
    "series_25_ohm.s2p",
    "nonreciprocal_db_ghz.s2p",
    "nonreciprocal_ri_khz_r75.s2p",
    "nonreciprocal_swapped_ma_mhz.s2p",
    "least_first.s2p",
    "least_last.s2p",
    "interpolation.s2p",
    "band_ngspice",
    "band_peak.s2p",
    "band_noise_block.s2p",
    "inband_least_first.s2p",
    "inband_least_last.s2p",
    "inband_zero_db.s2p",
]

# Files with a passband: a peak of S21 that falls 3 dB on both sides, and 130
# to 150 GHz inside the file
BAND_FILES = [
    "band_ngspice",
    "band_peak.s2p",
    "band_spread_rising.s2p",
    "band_spread_falling.s2p",
    "inband_least_first.s2p",
    "inband_least_last.s2p",
    "inband_zero_db.s2p",
]

# Unilateral files, S12 = 0, whose K is infinite
UNILATERAL = ("least_first.s2p", "least_last.s2p", "inband_least_first.s2p",
              "inband_least_last.s2p", "inband_zero_db.s2p")

# Points closer than this to the stability edge are judged as edge points
EDGE = 1e-9


def run_case_deck(tmp_path_factory, stem):
    folder = tmp_path_factory.mktemp(stem)
    shutil.copy(CASES / f"{stem}.cir", folder)
    print(f"running ngspice in {folder}")
    run = subprocess.run(["ngspice", "-b", f"{stem}.cir"], cwd=folder,
                         capture_output=True, text=True, check=False)
    path = folder / f"{stem}.s2p"
    assert run.returncode == 0 and path.exists(), run.stdout + run.stderr
    return path


@pytest.fixture(scope="module")
def ngspice_file(tmp_path_factory):
    return run_case_deck(tmp_path_factory, "active_two_port")


@pytest.fixture(scope="module")
def band_ngspice_file(tmp_path_factory):
    return run_case_deck(tmp_path_factory, "band_resonant_two_port")


def case_path(request, name):
    if name == "ngspice":
        return request.getfixturevalue("ngspice_file")
    if name == "band_ngspice":
        return request.getfixturevalue("band_ngspice_file")
    return CASES / name


@pytest.fixture(params=FILES)
def touchstone(request):
    return case_path(request, request.param)


@pytest.fixture(params=BAND_FILES)
def band_touchstone(request):
    return case_path(request, request.param)


def tcl_points(path):
    run = subprocess.run(["tclsh", str(POINTS), str(path)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    table = np.array([[float(word) for word in line.split()]
                      for line in run.stdout.splitlines()])
    s = np.empty((len(table), 2, 2), dtype=complex)
    s[:, 0, 0] = table[:, 1] + 1j * table[:, 2]
    s[:, 1, 0] = table[:, 3] + 1j * table[:, 4]
    s[:, 0, 1] = table[:, 5] + 1j * table[:, 6]
    s[:, 1, 1] = table[:, 7] + 1j * table[:, 8]
    return {"f": table[:, 0], "s": s, "mu": table[:, 9], "mu_prime": table[:, 10],
            "k": table[:, 11], "delta": table[:, 12], "gain_db": table[:, 13]}


def tcl_figures(path, *options):
    run = subprocess.run(["tclsh", str(TOOL), *options, str(path)],
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    figures = {}
    notes = []
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("note: ") and " = " not in line, line
            notes.append(line)
    return figures, notes


def edwards_sinsky(s):
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    mu_prime = (1 - abs(s22) ** 2) / (abs(s11 - delta * np.conj(s22)) + abs(s12 * s21))
    return mu, mu_prime


def network(path):
    with np.errstate(divide="ignore", invalid="ignore"):
        return skrf.Network(str(path))


def test_same_points(touchstone):
    ours = tcl_points(touchstone)
    theirs = network(touchstone)
    np.testing.assert_allclose(ours["f"], theirs.f, rtol=1e-12)
    np.testing.assert_allclose(ours["s"], theirs.s, rtol=1e-9, atol=1e-12)


def test_mu_matches_edwards_sinsky(touchstone):
    ours = tcl_points(touchstone)
    mu, mu_prime = edwards_sinsky(network(touchstone).s)
    np.testing.assert_allclose(ours["mu"], mu, rtol=1e-9)
    np.testing.assert_allclose(ours["mu_prime"], mu_prime, rtol=1e-9)


def test_mu_agrees_with_k_and_delta(touchstone):
    ours = tcl_points(touchstone)
    theirs = network(touchstone)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = theirs.stability
    delta = abs(np.linalg.det(theirs.s))
    for index, frequency in enumerate(theirs.f):
        for mu in (ours["mu"][index], ours["mu_prime"][index]):
            if abs(mu - 1) < EDGE:
                # On the edge of the region K > 1 and |delta| < 1
                assert k[index] > 1 - EDGE and delta[index] < 1 + EDGE, frequency
                assert k[index] < 1 + EDGE or delta[index] > 1 - EDGE, frequency
            else:
                assert (mu > 1) == (k[index] > 1 and delta[index] < 1), frequency


def test_max_gain_matches_skrf(touchstone):
    ours = tcl_points(touchstone)
    theirs = network(touchstone)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = theirs.stability
        gain_db = 10 * np.log10(theirs.max_gain)
    delta = abs(np.linalg.det(theirs.s))

    # scikit-rf gives MAG wherever K > 1, and the unilateral files have no finite MSG
    compared = ~((k > 1) & (delta >= 1)) & np.isfinite(gain_db)
    if touchstone.name not in UNILATERAL:
        assert compared.all()
    np.testing.assert_allclose(ours["gain_db"][compared], gain_db[compared], atol=1e-6)


def test_ngspice_file_crosses_mu_of_one(ngspice_file):
    ours = tcl_points(ngspice_file)
    assert (ours["mu"] > 1).any() and (ours["mu"] < 1).any()
    assert (ours["mu_prime"] > 1).any() and (ours["mu_prime"] < 1).any()
    assert (ours["k"] > 1).any() and (ours["k"] < 1).any()


@pytest.mark.parametrize("band", [(1e9, 300e9), (1e9, 40e9), (60e9, 160e9)])
def test_command_band_minimum(ngspice_file, band):
    figures, notes = tcl_figures(ngspice_file, "--band", "no", "--from", str(band[0]), "--to", str(band[1]))
    theirs = network(ngspice_file)
    mu, mu_prime = edwards_sinsky(theirs.s)
    inside = (theirs.f >= band[0]) & (theirs.f <= band[1])
    assert figures["mu_min"] == pytest.approx(mu[inside].min(), rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(mu_prime[inside].min(), rel=1e-9)
    where = theirs.f[inside][np.argmin(mu[inside])]
    assert f"note: mu_min falls at {where:.6g} Hz" in notes


@pytest.mark.parametrize("frequency", [1e9, 63.0957e9, 140e9, 251.1886e9])
def test_command_at_frequency(ngspice_file, frequency):
    figures, _ = tcl_figures(ngspice_file, "--band", "no", "--freq", repr(frequency))
    theirs = network(ngspice_file).interpolate(
        skrf.Frequency.from_f([frequency], unit="hz"), kind="linear", coords="cart")
    with np.errstate(divide="ignore", invalid="ignore"):
        assert figures["s21_db"] == pytest.approx(theirs.s_db[0, 1, 0], abs=1e-6)
        assert figures["s11_db"] == pytest.approx(theirs.s_db[0, 0, 0], abs=1e-6)
        assert figures["s22_db"] == pytest.approx(theirs.s_db[0, 1, 1], abs=1e-6)
        assert figures["k"] == pytest.approx(theirs.stability[0], rel=1e-6)
        if theirs.stability[0] > 1:
            assert figures["mag_db"] == pytest.approx(10 * np.log10(theirs.max_gain[0]), abs=1e-6)
        else:
            assert figures["mag_db"] == pytest.approx(10 * np.log10(theirs.max_stable_gain[0]), abs=1e-6)


def s21_db(theirs):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(theirs.s[:, 1, 0]))


@pytest.mark.parametrize("band", [(1e9, 300e9), (130e9, 300e9), (1e9, 140e9)])
def test_command_inband_minimum(band_touchstone, band):
    theirs = network(band_touchstone)
    inside = ((theirs.f >= band[0]) & (theirs.f <= band[1])
              & (s21_db(theirs) >= 0))
    assert inside.any(), f"{band_touchstone.name} has no gain from {band[0]:g} to {band[1]:g} Hz"
    figures, notes = tcl_figures(band_touchstone, "--from", str(band[0]), "--to", str(band[1]))
    mu, mu_prime = edwards_sinsky(theirs.s)
    assert figures["mu_inband_min"] == pytest.approx(mu[inside].min(), rel=1e-9)
    assert figures["mu_prime_inband_min"] == pytest.approx(mu_prime[inside].min(), rel=1e-9)
    where = theirs.f[inside][np.argmin(mu[inside])]
    assert f"note: mu_inband_min falls at {where:.6g} Hz" in notes
    where = theirs.f[inside][np.argmin(mu_prime[inside])]
    assert f"note: mu_prime_inband_min falls at {where:.6g} Hz" in notes


def test_band_ngspice_least_mu_lies_out_of_band(band_ngspice_file):
    figures, _ = tcl_figures(band_ngspice_file)
    assert figures["mu_min"] < figures["mu_inband_min"] - 0.1
    assert figures["mu_prime_min"] < figures["mu_prime_inband_min"] - 0.1


def test_peak_and_edges(band_touchstone):
    figures, _ = tcl_figures(band_touchstone)
    theirs = network(band_touchstone)
    gain = s21_db(theirs)
    peak = int(np.argmax(gain))
    level = gain[peak] - 3
    # Nearest points at or below the level on each side of the peak
    below = np.flatnonzero(gain[:peak] <= level).max()
    above = peak + np.flatnonzero(gain[peak:] <= level).min()
    # np.interp needs rising gains: S21 rises towards the peak from below
    low = np.interp(level, gain[below:below + 2], theirs.f[below:below + 2])
    high = np.interp(level, gain[above - 1:above + 1][::-1], theirs.f[above - 1:above + 1][::-1])
    assert figures["peak_ghz"] == pytest.approx(theirs.f[peak] / 1e9, rel=1e-12)
    assert figures["band_low_ghz"] == pytest.approx(low / 1e9, rel=1e-9)
    assert figures["band_high_ghz"] == pytest.approx(high / 1e9, rel=1e-9)


def test_spread(band_touchstone):
    figures, _ = tcl_figures(band_touchstone)
    theirs = network(band_touchstone)
    edges = theirs.interpolate(skrf.Frequency.from_f([130e9, 150e9], unit="hz"),
                               kind="linear", coords="cart")
    inside = (theirs.f > 130e9) & (theirs.f < 150e9)
    gains = np.concatenate([s21_db(edges), s21_db(theirs)[inside]])
    assert figures["s21_spread_db"] == pytest.approx(gains.max() - gains.min(), rel=1e-9, abs=1e-9)
