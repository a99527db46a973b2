import numpy as np
import pytest

from ventap import FS_HZ
from ventap.modulator import modulate, tone
from ventap.spectra import sndr_db


def test_bits_are_zero_or_one():
    bits = modulate(tone(4096))
    assert bits.dtype.kind == "i"
    assert bits.size == 4096
    assert set(np.unique(bits)) == {0, 1}


@pytest.mark.parametrize("level", [0.5, -0.25])
def test_dc_input_sets_density_of_ones(level):
    bits = modulate(np.full(20000, level))
    assert abs(np.mean(2 * bits - 1) - level) < 1e-3


def test_tone_amplitude_and_frequency():
    samples = tone(1024 * 4, phase=np.pi / 2)
    assert abs(samples.max() - 10 ** (-6 / 20)) < 1e-9
    crossings = np.count_nonzero(np.diff(np.signbit(samples)))
    assert crossings == round(2 * 250e3 * samples.size / FS_HZ)


def test_in_band_sndr_at_minus_6_dbfs():
    lead_in = 4096
    bits = modulate(tone(lead_in + 262144))
    sndr = sndr_db(2 * bits - 1, lead_in=lead_in)
    assert 83 < sndr < 88


@pytest.mark.parametrize("bad", [[], [0.2, 1.5], [0.0, np.nan], np.zeros((4, 4))])
def test_bad_input_fails(bad):
    with pytest.raises(ValueError):
        modulate(bad)
