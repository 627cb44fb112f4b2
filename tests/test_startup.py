import numpy as np
import pytest

from hueboostpump import startup


def _ready(t_rise, t_end=30e-6):
    t = np.linspace(0.0, t_end, 3001)
    return {"time": t, "v(ready)": np.where(t >= t_rise, 1.8, 0.0)}


def test_regulating_stretch_needs_ten_microseconds_after_ready():
    with pytest.raises(ValueError, match=r"only 9\.00 us of regulation after READY"):
        startup.regulating_stretch(_ready(20e-6), 1.8)


def test_regulating_stretch_needs_ready():
    with pytest.raises(ValueError, match="never rises"):
        startup.regulating_stretch(_ready(40e-6), 1.8)


@pytest.mark.parametrize("text", ["16", "7.5", "seven"])
def test_trim_code_must_be_a_code(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(SystemExit, match="whole number from 0 to 15"):
        startup.trim_code()


def test_trim_code_default_and_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert startup.trim_code() == 8
    monkeypatch.setenv("SIGNOFF_CODE", "7")
    assert startup.trim_code() == 7
