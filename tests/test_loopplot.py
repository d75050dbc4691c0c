import pytest

from tildar import loopplot

LOG = """preset_low_v = 0.2456
preset_middle_v = 0.3052
preset_high_v = 0.3677
close_preset_v = {close}
"""


def test_closing_preset_is_named_from_its_voltage():
    assert loopplot.closing_preset(LOG.format(close="0.3677")) == "high"
    assert loopplot.closing_preset(LOG.format(close="0.2456")) == "low"
    assert loopplot.closing_preset(LOG.format(close="0.3052")) == "middle"


def test_closing_preset_missing_or_unmatched_fails():
    with pytest.raises(ValueError):
        loopplot.closing_preset(LOG.format(close="0.3000"))
    with pytest.raises(ValueError):
        loopplot.closing_preset("preset_low_v = 0.2456\nclose_preset_v = 0.2456\n")
    with pytest.raises(ValueError):
        loopplot.closing_preset(LOG.format(close="garbled"))
