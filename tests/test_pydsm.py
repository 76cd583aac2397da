import numpy as np
import pytest
from pydsm.delsig import simulateDSM

from sigma import loop, spectrum

COUNT = 2 ** 16
TONE_BIN = 65
LEVEL_DBFS = -3.0
LEVELS = 9

# simulateDSM takes the NTF as (zeros, poles, gain) and assumes STF = 1, as in our loop. Its
# 9-level quantizer gives the even integers -8 .. 8, so one of its units is half our step of
# 0.15 V, and full scale (Vref = 0.6 V) is 8 there. Both sides then see the same thresholds.
SECOND_ORDER = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0)   # (1 - z^-1)^2
FIRST_ORDER = (np.array([1.0]), np.array([0.0]), 1.0)
HALF_STEP = loop.STEP / 2


def toolbox_sqnr_db(u, frequency, ntf):
    v = np.asarray(simulateDSM(u / HALF_STEP, ntf, nlev=LEVELS)[0]).ravel()
    assert set(np.unique(v)) <= set(range(-8, 9, 2))
    return spectrum.sndr_db(v, frequency, loop.FS, COUNT)


def test_ideal_sqnr_agrees_with_the_toolbox():
    # sigma.loop and simulateDSM both give 94.53 dB here, with equal codes in every sample
    amplitude = loop.VREF * 10 ** (LEVEL_DBFS / 20)
    u, frequency = loop.sine(amplitude, TONE_BIN, COUNT)
    ours = loop.simulate(u, 0.5, 1.0, 4.0, 2.0)
    ours_db = spectrum.sndr_db(ours["v"], frequency, loop.FS, COUNT)
    theirs_db = toolbox_sqnr_db(u, frequency, SECOND_ORDER)
    assert ours_db == pytest.approx(theirs_db, abs=0.2)
    assert ours_db == pytest.approx(94.5, abs=1.5)


def test_toolbox_follows_the_ntf():
    # a first-order NTF there loses about 28 dB, so the comparison above can tell the orders apart
    amplitude = loop.VREF * 10 ** (LEVEL_DBFS / 20)
    u, frequency = loop.sine(amplitude, TONE_BIN, COUNT)
    first = toolbox_sqnr_db(u, frequency, FIRST_ORDER)
    assert first < toolbox_sqnr_db(u, frequency, SECOND_ORDER) - 20
