import shutil
from pathlib import Path

import pytest

from kerrow import cli
from kerrow import runs
from kerrow.report import accuracy, histogram
from kerrow.report.accuracy import Entry, Limits, ReportError

HERE = Path(__file__).parent
CASES = HERE / "cases" / "report"
SAMPLE = HERE / "fixtures" / "report" / "signoff"
SIGNOFF = Path("build/signoff/kerrow")
CSV = SIGNOFF / "models" / "reference.tt_025C_1v80.csv"
REPORT = SIGNOFF / "report.json"
LIMITS = Limits(reference_plain_pct=25, arc_error_pct=5, arc_error_ps=2)


def entry(liberty_ps, reference_ps, where="x"):
    return Entry("sky130_fd_sc_hd__inv_1", "A-Y", "cell_rise", where, liberty_ps, reference_ps, "grid")


@pytest.fixture
def tiny(tmp_path):
    shutil.copytree(CASES / "tiny", tmp_path, dirs_exist_ok=True)
    return tmp_path


def corners_of(root):
    return {c.name: c for c in accuracy.read_corners(root / SIGNOFF, root)[2]}


def text_of(root, command="signoff run signoff/kerrow.toml"):
    return accuracy.report_text(root / SIGNOFF, command=command, root=root)[0]


# medians and worsts

def test_median_of_odd_and_even_counts():
    assert accuracy.median_pct([entry(101, 100), entry(97, 100), entry(102, 100)]) == pytest.approx(2)
    assert accuracy.median_pct([entry(101, 100), entry(97, 100), entry(102, 100), entry(110, 100)]) \
        == pytest.approx(2.5)


def test_median_of_nothing_fails():
    with pytest.raises(ReportError):
        accuracy.median_pct([])


@pytest.mark.parametrize("flip", [False, True])
def test_worst_is_greatest_magnitude_in_either_order(flip):
    small, large = entry(101, 100, "small"), entry(97, 100, "large")
    pair = [large, small] if flip else [small, large]
    assert accuracy.worst(pair, lambda e: abs(e.error_pct)).where == "large"


def test_error_is_over_the_reference_with_its_sign():
    assert entry(110, 100).error_pct == pytest.approx(10)
    assert entry(100, 110).error_pct == pytest.approx(-100 / 11)
    assert entry(-55, 5).error_pct == pytest.approx(-1200)


# limits

def test_m4_bound_on_the_median():
    assert accuracy.within_m4(25.0, LIMITS)
    assert not accuracy.within_m4(25.01, LIMITS)


def test_m5_bound_by_percent():
    assert accuracy.within_m5(accuracy.bound_share(entry(210, 200), LIMITS))
    assert not accuracy.within_m5(accuracy.bound_share(entry(210.01, 200), LIMITS))
    assert accuracy.within_m5(accuracy.bound_share(entry(190, 200), LIMITS))
    assert not accuracy.within_m5(accuracy.bound_share(entry(189.99, 200), LIMITS))


def test_m5_bound_by_picoseconds():
    assert accuracy.bound_ps(30, LIMITS) == 2
    assert accuracy.within_m5(accuracy.bound_share(entry(32, 30), LIMITS))
    assert not accuracy.within_m5(accuracy.bound_share(entry(32.01, 30), LIMITS))


def test_limits_are_read_from_the_file(tiny):
    assert accuracy.read_limits(tiny / "signoff" / "kerrow.limits.toml") == LIMITS
    limits = tiny / "signoff" / "kerrow.limits.toml"
    limits.write_text(limits.read_text().replace("arc_error_ps = 2\n", ""))
    with pytest.raises(ReportError, match=r"kerrow.limits.toml: \[limits\] has no arc_error_ps"):
        accuracy.read_limits(limits)
    limits.write_text("[limits]\narc_error_pct = 5\narc_error_ps = 0\nreference_plain_pct = 25\n")
    with pytest.raises(ReportError, match=r"limits.arc_error_ps is 0, not above 0"):
        accuracy.read_limits(limits)


# histogram bins

def test_value_on_an_edge_goes_to_the_bin_above():
    labels = histogram.bin_labels()
    counts = histogram.bin_counts([-1.0, 0.0, 25.0, -25.0, -25.001, 24.999])
    assert dict((label, n) for label, n in zip(labels, counts) if n) == {
        "(-inf, -25)": 1, "[-25, -10)": 1, "[-1, 0)": 1, "[0, 1)": 1, "[10, 25)": 1, "[25, inf)": 1}


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, "2"]])
def test_empty_or_garbled_histogram_fails(values):
    with pytest.raises(histogram.HistogramError):
        histogram.histogram_lines("cell_rise", values)


def test_cell_kind():
    assert [accuracy.cell_kind(c) for c in ("sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__buf_8",
                                            "sky130_fd_sc_hd__maj3_4")] == ["a21oi", "buf", "maj3"]
    with pytest.raises(ReportError):
        accuracy.cell_kind("sky130_fd_sc_hd__conb")


# the tiny case, by hand

def test_tiny_against_the_kit(tiny):
    kit = corners_of(tiny)["tt_025C_1v80"].kit
    # |errors| 0 1 4 5 10 20 20 50: the mean of 5 and 10
    assert accuracy.median_pct(kit) == pytest.approx(7.5)
    far = accuracy.worst(kit, lambda e: abs(e.error_pct))
    assert (far.where, far.error_pct) == ("buf_1 A-X cell_fall at index 1 1", pytest.approx(50))


def test_tiny_against_direct_runs(tiny):
    direct = corners_of(tiny)["tt_025C_1v80"].direct
    grid = [e for e in direct if e.point == "grid"]
    between = [e for e in direct if e.point == "between"]
    # |errors| grid 0 0 2 3.23 19, between 2.5 4.5 5
    assert accuracy.median_pct(grid) == pytest.approx(2)
    assert accuracy.median_pct(between) == pytest.approx(4.5)
    assert accuracy.median_pct(direct) == pytest.approx((2.5 + 100 / 31) / 2)
    assert accuracy.worst(direct, lambda e: abs(e.error_pct)).where == "buf_1/slew/A-X/rise"
    used = accuracy.worst(direct, lambda e: accuracy.bound_share(e, LIMITS))
    assert (used.where, accuracy.bound_share(used, LIMITS)) == ("nand2_1/slew/A-Y@B/fall/between", 1.0)
    # a slew's ngspice_ps 39 to 40 holds the table's 40: the nearest value is the reference
    slowest = next(e for e in direct if e.where == "nand2_1/slew/A-Y@B/rise")
    assert slowest.reference_ps == 40 and slowest.error_pct == 0


def test_tiny_report_text(tiny):
    text = text_of(tiny)
    assert "Run: `signoff run signoff/kerrow.toml` at commit " in text
    assert "| tt_025C_1v80 | 8 | 7.50% | within | +50.0% | buf_1 A-X cell_fall at index 1 1: 150 ps against 100 ps |" \
        in text
    assert "| tt_025C_1v80 | on the grid | 5 | 2.00% | +19.00% | buf_1/slew/A-X/rise | 95.0% |" in text
    assert "left out of these figures: 1 capacitance." in text
    for name in ("cell_rise, 2 entries", "positive_unate, 4 entries", "negative_unate, 4 entries",
                 "nand2, 4 entries", "buf, 4 entries"):
        assert text.count(name) == 2


# missing and garbled inputs

@pytest.mark.parametrize("variant, target, message", [
    ("non_number.csv", CSV, r"reference.tt_025C_1v80.csv:7: kit_ps: 'n/a' is not a number"),
    ("nan.csv", CSV, r"reference.tt_025C_1v80.csv:3: own_ps: nan is not a finite number"),
    ("short_row.csv", CSV, r"reference.tt_025C_1v80.csv:8: 6 fields"),
    ("no_kit_column.csv", CSV, r"reference.tt_025C_1v80.csv:1: columns"),
    ("zero_kit.csv", CSV, r"reference.tt_025C_1v80.csv:6: kit_ps: a reference of 0 ps"),
    ("other_table.csv", CSV, r"reference.tt_025C_1v80.csv:6: table 'rise_constraint'"),
    ("unknown_arc.csv", CSV, r"reference.tt_025C_1v80.csv:2: \S+nand2_1 arc B-Y is not in \S+kerrow__tt_025C_1v80.lib"),
    ("no_rise_transition.csv", CSV, r"reference.tt_025C_1v80.csv: the table class rise_transition of "
                                    r"corner tt_025C_1v80 holds no entry"),
    ("no_buf.csv", CSV, r"reference.tt_025C_1v80.csv: the timing sense class positive_unate of "
                             r"corner tt_025C_1v80 holds no entry"),
    ("no_table_ps.json", REPORT, r"report.json: checks.arcs.items\[6\] \(\S+buf_1/tt_025C_1v80/delay/A-X/fall\): "
                                 r"no table_ps"),
    ("no_ngspice_ps.json", REPORT, r"items\[3\] \(\S+/slew/A-Y@B/rise\): no ngspice_ps"),
    ("empty_ngspice_ps.json", REPORT, r"items\[3\] \(\S+/slew/A-Y@B/rise\): ngspice_ps is empty"),
    ("text_table_ps.json", REPORT, r"items\[6\] \(\S+/delay/A-X/fall\): table_ps: '80' is not a finite number"),
    ("no_arcs.json", REPORT, r"report.json: no list at checks.arcs.items"),
    ("truncated.json", REPORT, r"report.json: not JSON"),
    ("lib_without_csv.json", REPORT, r"no reference.ss_100C_1v60.csv for corner ss_100C_1v60"),
    ("no_lib.json", REPORT, r"report.json: inputs hold no build/lib/kerrow__tt_025C_1v80.lib"),
    ("no_buf_runs.json", REPORT, r"report.json: checks.arcs.items: the timing sense class positive_unate of "
                                 r"corner tt_025C_1v80 holds no entry"),
    ("no_delays.json", REPORT, r"checks.arcs.items hold no delay or slew of corner tt_025C_1v80"),
])
def test_garbled_input_fails(tiny, variant, target, message):
    shutil.copy(CASES / "garbled" / variant, tiny / target)
    with pytest.raises(ValueError, match=message):
        text_of(tiny)


def test_missing_report_fails(tiny):
    (tiny / REPORT).unlink()
    with pytest.raises(ReportError, match=r"report.json: missing"):
        text_of(tiny)


def test_corner_without_reference_csv_fails(tiny):
    (tiny / CSV).unlink()
    with pytest.raises(ReportError, match=r"no reference.tt_025C_1v80.csv for corner tt_025C_1v80"):
        text_of(tiny)


def test_liberty_changed_since_signoff_fails(tiny):
    lib = tiny / "build" / "lib" / "kerrow__tt_025C_1v80.lib"
    lib.write_text(lib.read_text() + "\n")
    with pytest.raises(ReportError, match=r"kerrow__tt_025C_1v80.lib: differs from the file signoff read"):
        text_of(tiny)


def test_unnamed_run_fails(tiny):
    with pytest.raises(ReportError, match=r"report.json: no signoff command line is recorded"):
        text_of(tiny, command=None)


def test_recorded_command_is_used():
    assert accuracy.recorded_command({"command": ["signoff", "run", "a b.toml"]}, "r") == "signoff run 'a b.toml'"


# the command

def test_command_writes_the_report(tiny, monkeypatch, capsys):
    monkeypatch.chdir(tiny)
    assert cli.main(["report", "accuracy", "--out", "reports/accuracy.md", "--run", "signoff run x"]) == 0
    assert (tiny / "reports" / "accuracy.md").read_text().startswith("<!-- written by `kerrow report accuracy`")
    assert "kit median 7.50%" in capsys.readouterr().out


def test_command_fails_without_report(tiny, monkeypatch, capsys):
    (tiny / REPORT).unlink()
    monkeypatch.chdir(tiny)
    assert cli.main(["report", "accuracy", "--out", "reports/accuracy.md", "--run", "signoff run x"]) == 1
    assert "build/signoff/kerrow/report.json: missing" in capsys.readouterr().err
    assert not (tiny / "reports").exists()


# signoff's own output on the first library

def test_sample_reads_whole():
    text, corners, _ = accuracy.report_text(SAMPLE, command="signoff run signoff/kerrow.toml", root=CASES / "sample",
                                            limits_path=CASES / "tiny" / "signoff" / "kerrow.limits.toml")
    corner, = corners
    assert (corner.name, len(corner.kit), len(corner.direct)) == ("tt_025C_1v80", 1764, 72)
    assert "left out of these figures: 4 capacitance." in text
    # table 81.9340875 ps, ngspice 86.04053 ps: -4.773%, 4.106 ps of a 4.302 ps bound
    point = next(e for e in corner.direct if e.where == "a21oi_1/delay/A1-Y/rise/between")
    assert point.error_pct == pytest.approx(-4.7727, abs=1e-4)
    assert accuracy.bound_share(point, LIMITS) == pytest.approx(0.95454, abs=1e-5)


# naming the run

def test_run_sentence():
    run = runs.Run("kerrow report accuracy", "a296fb07599c+changes", "2026-12-20 03:49 UTC", 8, 2)
    assert run.sentence() == "`kerrow report accuracy` at commit a296fb07599c+changes, 2026-12-20 03:49 UTC, " \
                             "8 cores (2 usable)"


def test_run_needs_a_command_and_a_commit(tmp_path):
    with pytest.raises(runs.RunError):
        runs.this_run("  ")
    with pytest.raises(runs.RunError):
        runs.commit_id(tmp_path)


@pytest.mark.parametrize("quantity, table_ps, reference_ps", [
    ("delay", 30.0, 40.0), ("delay", 45.0, 40.0), ("slew", 30.0, 36.0), ("slew", 38.0, 38.0), ("slew", 45.0, 40.0)])
def test_a_delay_takes_the_slowest_state_and_a_slew_the_nearest(quantity, table_ps, reference_ps):
    item = {"name": f"sky130_fd_sc_hd__a21oi_1/tt_025C_1v80/{quantity}/B1-Y/fall", "table_ps": table_ps,
            "ngspice_ps": [40.0, 36.0]}
    entry = accuracy._direct_entry(item, item["name"].split("/"), "item")
    assert entry.reference_ps == reference_ps


def near_zero_corner(entries):
    return accuracy.Corner("tt_025C_1v80", entries, [], {}, [], "", "")


def delay(liberty_ps, reference_ps, table="cell_fall"):
    return Entry("sky130_fd_sc_hd__a21oi_1", "B1-Y", table, "x", liberty_ps, reference_ps, "kit")


@pytest.mark.parametrize("flip", [False, True])
def test_negative_delays_count_with_the_least_in_either_order(flip):
    entries = [delay(-20, 3.2), delay(-55.6, 5), delay(100, -2), delay(-9, 40, "fall_transition"),
               delay(102, 100)]
    row = accuracy.near_zero_row(near_zero_corner(entries[::-1] if flip else entries))
    # four delay entries; the transition's negative value is no delay
    assert row.startswith("| tt_025C_1v80 | 4 | 2 (least -55.6 ps) | 1 (least -2 ps) | 4 |")
    # errors 725, 1212, 5100, 122.5 and 2 percent; kit values under 10 ps left out leave 122.5 and 2
    assert row.endswith("| 725.00% | 62.25% of 2 |")


def test_near_zero_bound_is_kept_from_ten_ps():
    inside, outside = delay(12, 10.0), delay(12, 9.99)
    assert accuracy.near_zero_row(near_zero_corner([inside, outside])).endswith("| 20.00% of 1 |")
    assert accuracy.near_zero_row(near_zero_corner([outside])).endswith("| no entry left |")


def test_tiny_report_explains_negative_delays(tiny):
    text = text_of(tiny)
    assert "### Negative delays and errors near zero delay" in text
    assert "| tt_025C_1v80 | 4 | 0 | 0 | 0 | 7.50% | 7.50% of 8 |" in text


def test_report_names_the_build_of_the_libraries(tiny):
    assert ("The libraries it judged were written by `kerrow build --corners tt_025C_1v80 --cells nand2_1 "
            "buf_1 -j 1` at commit 0123456789ab") in text_of(tiny)


def test_libraries_of_two_builds_are_named_per_corner():
    one = accuracy.Corner("ff_n40C_1v95", [], [], {}, [], "", "", "`a` at commit 1")
    two = accuracy.Corner("tt_025C_1v80", [], [], {}, [], "", "", "`b` at commit 2")
    assert accuracy.built_text([one, two]) == ("The libraries it judged were written by ff_n40C_1v95: `a` at "
                                               "commit 1; tt_025C_1v80: `b` at commit 2.")


def test_library_without_its_run_comment_fails(tiny):
    lib = tiny / "build" / "lib" / "kerrow__tt_025C_1v80.lib"
    lib.write_text(lib.read_text().split("\n", 1)[1])
    with pytest.raises(ReportError, match=r"kerrow__tt_025C_1v80.lib:1: no comment naming the run"):
        accuracy.built_by(lib)
