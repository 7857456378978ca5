import json

import pytest

from kerrow.variation import sensitivity


@pytest.mark.parametrize("fitted", [60.0, -60.0])
@pytest.mark.parametrize("apart, within", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_the_slope_bound_just_inside_and_just_past(fitted, apart, within, sign):
    share = sensitivity.slope_share(fitted, fitted * (1 + sign * apart))
    assert (share <= sensitivity.SLOPE_SHARE) == within


def test_a_factor_of_two_and_a_swapped_sign_miss():
    assert sensitivity.slope_share(60.0, 120.0) > sensitivity.SLOPE_SHARE
    assert sensitivity.slope_share(60.0, -60.0) > sensitivity.SLOPE_SHARE


@pytest.mark.parametrize("fitted, simulated", [(0.0, 1.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_slopes_that_cannot_be_compared_fail(fitted, simulated):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.slope_share(fitted, simulated)


def test_a_missing_or_garbled_sigma_file_fails(tmp_path):
    with pytest.raises(sensitivity.SensitivityError, match="no devices or entries"):
        sensitivity.library_entries(tmp_path / "none.json", "a21oi_1", "cell_fall")
    garbled = tmp_path / "sigma.json"
    garbled.write_text(json.dumps({"devices": {}, "entries": []}))
    with pytest.raises(sensitivity.SensitivityError, match="no devices or entries"):
        sensitivity.library_entries(garbled, "a21oi_1", "cell_fall")
    garbled.write_text(json.dumps({"devices": {"sky130_fd_sc_hd__a21oi_1": []}, "entries": []}))
    with pytest.raises(sensitivity.SensitivityError, match="no cell_fall entry"):
        sensitivity.library_entries(garbled, "a21oi_1", "cell_fall")
