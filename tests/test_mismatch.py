import math

import pytest

from kerrow.variation import mismatch
from kerrow.variation.mismatch import MismatchError

NFET = "sky130_fd_pr__nfet_01v8"
HVT_PFET = "sky130_fd_pr__pfet_01v8_hvt"
MISMATCH_FACTOR = 1.0   # tt_mm


def test_nfet_sigma_by_hand():
    w, l, mult = 0.65, 0.15, 1
    sw_mm_vth0 = 3.356e-3
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    hand = sw_mm_vth0 * MISMATCH_FACTOR / math.sqrt(l * w * mult) * geometry
    assert mismatch.delvto_sigma_v(NFET, w, l) == pytest.approx(hand, rel=1e-9)


def test_hvt_pfet_sigma_by_hand():
    w, l, mult = 1.0, 0.15, 1
    sw_mm_vth0 = 5.5e-3
    hand = sw_mm_vth0 * MISMATCH_FACTOR / math.sqrt(l * w * mult)
    assert mismatch.delvto_sigma_v(HVT_PFET, w, l) == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("model, w, l", [(NFET, 0.65, 0.15), (HVT_PFET, 1.0, 0.15)])
def test_mult_4_halves_sigma(model, w, l):
    one = mismatch.delvto_sigma_v(model, w, l, mult=1)
    assert mismatch.delvto_sigma_v(model, w, l, mult=4) == pytest.approx(one / 2, rel=1e-9)


def test_unknown_model_raises():
    with pytest.raises(MismatchError, match="nokit_nfet"):
        mismatch.delvto_sigma_v("nokit_nfet", 0.65, 0.15)


def test_section_without_mismatch_raises():
    with pytest.raises(MismatchError, match="section tt"):
        mismatch.delvto_sigma_v(NFET, 0.65, 0.15, process="tt")


def test_statements_join_continuations_and_drop_comments():
    text = "\n".join([
        "* a comment line",
        ".param a = 1 ; trailing comment",
        "* a comment between a line and its continuation",
        "+ b = {2*a}  $ inline comment",
        "",
        ".subckt dev d g s b mult=1",
        "+ ",
        "+ delvto = {a*b/sqrt(l*w*mult)}",
    ])
    assert mismatch.statements(text) == [
        ".param a = 1 b = {2*a}",
        ".subckt dev d g s b mult=1  delvto = {a*b/sqrt(l*w*mult)}",
    ]


def test_assignments_drop_braces_and_quotes():
    found = mismatch.assignments("MC_MM_SWITCH=1 b = {2*a}  c='b*(l==1)' d = sqrt(b)")
    assert found == {"mc_mm_switch": "1", "b": "2*a", "c": "b*(l==1)", "d": "sqrt(b)"}
