import math
import subprocess

import numpy as np
import pytest

from melca.noise import (ktc_electrons, ktc_volts, rms_from_density, rss, shunt_electrons)

BOLTZMANN = 1.380649e-23


def rc_density(freq, resistance, capacitance, temp_c):
    thermal = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)
    return thermal / np.sqrt(1 + (2 * math.pi * freq * resistance * capacitance) ** 2)


# RC OF KNOWN kT/C

def test_rc_spectrum_gives_kt_over_c():
    freq = np.logspace(0, 14, 3000)
    density = rc_density(freq, 10e3, 1e-12, 27)
    assert rms_from_density(freq, density) == pytest.approx(64.36e-6, rel=0.01)
    assert ktc_volts(1e-12, 27) == pytest.approx(64.36e-6, rel=0.001)


def test_rc_spectrum_independent_of_resistance():
    freq = np.logspace(0, 15, 3000)
    low = rms_from_density(freq, rc_density(freq, 1e3, 2e-12, 85))
    high = rms_from_density(freq, rc_density(freq, 100e3, 2e-12, 85))
    assert low == pytest.approx(high, rel=0.01)
    assert low == pytest.approx(ktc_volts(2e-12, 85), rel=0.01)


def test_band_limits_cut_the_power():
    freq = np.logspace(0, 14, 3000)
    density = rc_density(freq, 10e3, 1e-12, 27)
    corner = 1 / (2 * math.pi * 10e3 * 1e-12)
    below = rms_from_density(freq, density, high_hz=corner)
    # a first-order roll-off holds half the power below its corner
    assert below == pytest.approx(64.36e-6 / math.sqrt(2), rel=0.01)


def test_rc_noise_in_ngspice(tmp_path):
    deck = """* RC noise
V1 in 0 dc 0 ac 1
R1 in out 10k
C1 out 0 1p
.control
noise v(out) V1 dec 40 1 1e13
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
"""
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "rc.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True, capture_output=True)
    data = np.loadtxt(folder / "rc_noise.txt")
    assert rms_from_density(data[:, 0], data[:, 1]) == pytest.approx(64.36e-6, rel=0.02)


# ELECTRON TERMS

def test_ktc_electrons_of_cint_by_hand():
    # sqrt(k * 358.15 K * 200 fF) / q = 196 e-
    assert ktc_electrons(200e-15, 85) == pytest.approx(196.2, abs=0.5)


def test_sampling_ktc_referred_to_cint():
    # sqrt(k * 358.15 K / 1 pF) * 200 fF / q = 87.7 e-
    assert ktc_electrons(1e-12, 85, referred_by_f=200e-15) == pytest.approx(87.7, abs=0.5)


def test_shunt_electrons_by_hand():
    # sqrt(2 k T t / R) / q over 5 us on 1 GOhm at 85 C = 43.9 e-
    assert shunt_electrons(1e9, 5e-6, 85) == pytest.approx(43.9, abs=0.3)


def test_rss_order_free():
    assert rss([300, 400]) == rss([400, 300]) == pytest.approx(500)


# BAD SPECTRA

@pytest.mark.parametrize("density", [[1e-9, math.nan, 1e-9], [1e-9, -1e-9, 1e-9]])
def test_garbled_density_fails(density):
    with pytest.raises(ValueError):
        rms_from_density([1, 10, 100], density)


def test_missing_points_fail():
    with pytest.raises(ValueError):
        rms_from_density([1, 10, 100], [1e-9, 1e-9])
    with pytest.raises(ValueError):
        rms_from_density([1, 10], [1e-9, 1e-9], low_hz=5)


def test_falling_frequencies_fail():
    with pytest.raises(ValueError):
        rms_from_density([100, 10, 1], [1e-9, 1e-9, 1e-9])
