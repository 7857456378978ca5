import json

import pytest

from kerrow.report import refinement

ARC = {"slews": [0.01, 0.05, 0.1, 0.15, 0.2], "loads": [0.001, 0.01], "converged": True,
       "rounds": [{"round": 1, "worst_share": 0.9, "slews_added": [0.05, 0.15], "loads_added": []},
                  {"round": 2, "worst_share": 0.3, "slews_added": [], "loads_added": []}]}


def write(tmp_path, log):
    (tmp_path / "refinement.tt_025C_1v80.json").write_text(json.dumps(log))
    (tmp_path / "phases.json").write_text(json.dumps({"run": "`make lib` at commit abc, 8 cores"}))
    return tmp_path


def test_rows_count_points_added_over_the_base(tmp_path):
    rows = refinement.rows({"x/A->Y/negative_unate": ARC}, 2, 2)
    assert rows == [("x/A->Y/negative_unate", "5x2", 6, 2, 0.3, True, False, None)]
    assert refinement.last_interval_split(ARC)
    assert not refinement.last_interval_split({**ARC, "slews": [0.01, 0.05, 0.1, 0.15, 0.2, 0.3]})


def test_a_left_out_cell_is_named_with_its_reason(tmp_path):
    log = {"x/A->Y/negative_unate": {**ARC, "left_out": "x/A->Y/negative_unate/between: misses M5"},
           "y/A->Y/negative_unate": {**ARC, "rounds": [], "converged": False}}
    text = refinement.text(write(tmp_path, log), ["tt_025C_1v80"], "make lib")
    assert "- x: x/A->Y/negative_unate/between: misses M5" in text and "| not refined | no |" in text


def test_report_names_its_run_and_counts(tmp_path):
    text = refinement.text(write(tmp_path, {"x/A->Y/negative_unate": ARC}), ["tt_025C_1v80"], "make lib")
    assert "the build made by `make lib` at commit abc, 8 cores; this report was written by `make lib` at commit" in text
    assert "the last slew interval split in 1 of them" in text and "| x/A->Y/negative_unate | 5x2 |" in text


@pytest.mark.parametrize("log", ["{", json.dumps({"x": {k: v for k, v in ARC.items() if k != "rounds"}})])
def test_garbled_or_short_log_fails(tmp_path, log):
    (tmp_path / "refinement.tt_025C_1v80.json").write_text(log)
    with pytest.raises(refinement.RefinementReportError):
        refinement.text(tmp_path, ["tt_025C_1v80"], "make lib")


def test_a_build_that_names_no_run_fails(tmp_path):
    write(tmp_path, {"x/A->Y/negative_unate": ARC})
    (tmp_path / "phases.json").write_text("{}")
    with pytest.raises(refinement.RefinementReportError, match="names no run"):
        refinement.text(tmp_path, ["tt_025C_1v80"], "make lib")


def test_missing_log_fails(tmp_path):
    (tmp_path / "phases.json").write_text(json.dumps({"run": "`make lib`"}))
    with pytest.raises(refinement.RefinementReportError, match="no refinement log"):
        refinement.text(tmp_path, ["tt_025C_1v80"], "make lib")


def test_nldm_points_of_the_sigma_centres_are_listed_per_arc(tmp_path):
    grown = {**ARC, "sigma_centres": [{"round": 2, "slews": [0.175], "loads": [0.0055]}]}
    text = refinement.text(write(tmp_path, {"x/A->Y/negative_unate": grown, "y/A->Y/negative_unate": ARC}),
                           ["tt_025C_1v80"], "make lib")
    assert "| x/A->Y/negative_unate | 2 | 0.175 | 0.0055 |" in text
    assert "| y/A->Y/negative_unate | 2 |" not in text
