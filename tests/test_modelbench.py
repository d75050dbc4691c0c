# =============================================================================
# test_modelbench.py: end points of the model bench's cold starts
# =============================================================================

import pytest

from tildar import model, modelbench


def run(lock_time, **flags):
    final = {"band": 2, "trim": 30, "vctrl": 0.3, "search_fail": 0, "ring_fail": 0}
    final.update(flags)
    return {"final": final, "lock_time": lock_time, "stop": 7e-6}


def test_locked_run_gives_its_end_point():
    assert modelbench.finish("high", run(2.06e-6))["band"] == 2


def test_run_without_lock_still_gives_its_end_point():
    assert modelbench.finish("low", run(None))["trim"] == 30


@pytest.mark.parametrize("flag", ["search_fail", "ring_fail"])
def test_flag_fails(flag):
    with pytest.raises(model.ModelError, match=flag):
        modelbench.finish("low", run(2e-6, **{flag: 1}))


def test_unknown_band_fails():
    with pytest.raises(model.ModelError, match="unknown"):
        modelbench.finish("low", run(2e-6, band=None))
