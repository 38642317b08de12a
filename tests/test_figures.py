import pytest

from pixelfront.figures import MissingFigure, read_figures

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
gain_v_fc = 7.512e-02
switch               =  8.978000e-01 at=  8.978000e-01
switch_16 = 0.8978
switch_16 = 0.8981
"""


def test_last_value_of_each_name():
    figures = read_figures(LOG, ["gain_v_fc", "switch_16", "switch"])
    assert figures == {"gain_v_fc": 0.07512, "switch_16": 0.8981, "switch": 0.8978}


def test_missing_name_fails():
    with pytest.raises(MissingFigure, match="switch_0"):
        read_figures(LOG, ["gain_v_fc", "switch_0"])


def test_empty_log_fails():
    with pytest.raises(MissingFigure):
        read_figures("", ["gain_v_fc"])


@pytest.mark.parametrize("text", ["gain_v_fc = nan", "gain_v_fc = inf", "gain_v_fc = 1.2.3", "gain_v_fc = -"])
def test_garbled_value_fails(text):
    with pytest.raises(MissingFigure):
        read_figures(text, ["gain_v_fc"])
