import json
from types import SimpleNamespace

import pytest

from kerrow.report import sigma as report

CELL = "sky130_fd_sc_hd__nand2_1"
RUN = "`kerrow montecarlo --sample ci` at commit abc, 2 cores"
ARC = {"cell": CELL, "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "when": "B"}


def estimate(sigma_ns, plain_sigma_ns=None, residual_share=0.01):
    return {"sigma_ns": sigma_ns, "plain_sigma_ns": plain_sigma_ns or sigma_ns, "residual_share": residual_share,
            "mean_ns": 0.02, "samples": 100, "slopes_ns_per_v": [0.01, -0.02], "shares": [0.3, 0.69]}


def sigma_entry(table, slew_ns, library, reference):
    return {**ARC, "table": table, "slew_ns": slew_ns, "load_pf": 0.0005, "on_grid": True,
            "library": library, "reference": reference}


def compared_entry(table, slew_ns, written_ns, reference_ns, part="grid", timing_sense="negative_unate"):
    share = abs(written_ns - reference_ns) / max(0.25 * reference_ns, 0.0005)
    return {**ARC, "timing_sense": timing_sense, "part": part, "state": "B", "table": f"ocv_sigma_{table}",
            "slew_ns": slew_ns, "load_pf": 0.0005, "written_ns": written_ns, "reference_ns": reference_ns,
            "reason": None, "bound_ns": max(0.25 * reference_ns, 0.0005), "share": share, "miss": share > 1}


def spread(model, spread_v, sigma_v):
    return {"model": model, "w_um": 0.65, "l_um": 0.15, "mult": 1, "devices": 4, "samples": 400,
            "spread_v": spread_v, "sigma_v": sigma_v, "ratio": spread_v / sigma_v}


INV = "sky130_fd_sc_hd__inv_1"
INV_ARC = {"cell": INV, "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate", "when": None}
# as the sigma step prints them; the first lies between sigma points, the second on them
NAMED = ((0.5586348, 0.04707337435, False, 0.0120, 0.0131), (0.96921425, 0.07728359492, True, 0.0200, 0.0185))


def named_records():
    records = [{**INV_ARC, "table": "fall_transition", "slew_ns": slew_ns, "load_pf": load_pf, "on_grid": on_grid,
                "library": estimate(written_ns) if on_grid else None, "reference": estimate(reference_ns)}
               for slew_ns, load_pf, on_grid, reference_ns, written_ns in NAMED]
    # 0.11% off the first point's slew, just past the match, and left when that point is taken out
    decoy = {**records[0], "slew_ns": NAMED[0][0] * 1.0011, "reference": estimate(0.05)}
    return [decoy] + records


def named_compared():
    found = []
    for slew_ns, load_pf, on_grid, reference_ns, written_ns in NAMED:
        bound_ns = max(0.25 * reference_ns, 0.0005)
        share = abs(written_ns - reference_ns) / bound_ns
        found.append({**INV_ARC, "part": "grid" if on_grid else "off_grid", "state": None,
                      "table": "ocv_sigma_fall_transition", "slew_ns": slew_ns, "load_pf": load_pf,
                      "written_ns": written_ns, "reference_ns": reference_ns, "reason": None, "bound_ns": bound_ns,
                      "share": share, "miss": share > 1})
    return found


def sigma_data(sample="ci"):
    entries = [sigma_entry("cell_rise", 0.01, estimate(0.004, 0.0052, 0.02), estimate(0.0041, 0.004)),
               sigma_entry("cell_fall", 0.01, estimate(0.005, 0.005, 0.30), estimate(0.0052, 0.0051))]
    found = {"corner": "tt_025C_1v80", "sample": sample, "run": RUN, "lvf_groups": [ARC], "entries": entries,
             "left_out": {"a21oi_1": "3 entries with fewer than 100 good samples"},
             "missing_samples": {"library/a21oi_1": [17, 42]},
             "devices": {CELL: [{"name": "X0", "model": "sky130_fd_pr__nfet_01v8", "w_um": 0.65, "l_um": 0.15,
                                 "nf": 1, "mult": 1, "sigma_v": 0.0322}]},
             "spreads": [spread("sky130_fd_pr__nfet_01v8", 0.0322 * 1.1005, 0.0322),
                         spread("sky130_fd_pr__pfet_01v8_hvt", 0.0142 * 1.0995, 0.0142)]}
    if sample in ("all", "committed"):
        found["entries"] += named_records()
        found["between_worst"] = {"nand2_1": {"delay": 0.4502, "transition": 0.4498},
                                  "inv_1": {"delay": 0.05, "transition": 0.05}}
    return found


def agreement_data(flip=False, sample="ci"):
    entries = [compared_entry("cell_rise", 0.01, 0.0043, 0.0040), compared_entry("cell_fall", 0.01, 0.0061, 0.0050)]
    entries = entries[::-1] if flip else entries
    worst = entries[1] if not flip else entries[0]
    entries += named_compared() if sample in ("all", "committed") else []
    parts = {part: {"compared": sum(1 for e in entries if e["part"] == part),
                    "misses": sum(1 for e in entries if e["part"] == part and e["miss"]), "worst": worst}
             for part in ("grid", "off_grid")}
    return {"corner": "tt_025C_1v80", "sample": sample, "run": RUN, "lib": "build/lib/kerrow__tt_025C_1v80.lib",
            "sigma": "build/lib/sigma.tt_025C_1v80.json", "bound_share": 0.25, "bound_floor_ns": 0.0005,
            "passed": True, "failures": [], "parts": parts, "entries": entries}


def axes(slews, loads):
    return [[0.01 * (k + 1) for k in range(slews)], [0.001 * (k + 1) for k in range(loads)]]


def log_round(number, share, slews=(), loads=(), check=False, misses=()):
    return {"round": number, "check": check, "judged": 12, "final_centres": 3, "worst_share": share,
            "slews_added": list(slews), "loads_added": list(loads), "misses": list(misses)}


def final_miss(point, kind="final"):
    return {"kind": kind, "slew_ns": point[0], "load_pf": point[1], "share": 0.8, "state": None,
            "table": "fall_transition", "table_ns": 0.012, "reference_ns": 0.01}


def refine(arcs):
    """nand2_1's delay axes gain 1 and 2 points in round 1 on its two arcs, which stop after round 2
    and 1, and inv_1's arc judges only in round 3. inv_1's centres lie off its transition axes, on them and added, and on them by other
    points' slews and loads."""
    inv_transition = arcs[2]["axes"]["transition"]
    off, added, other = (0.015, 0.0015), (inv_transition[0][1], inv_transition[1][1]), \
        (inv_transition[0][2], inv_transition[1][2])
    logs = ({"delay": [log_round(1, 0.9, slews=[0.045]), log_round(2, 0.3)],
             "transition": [log_round(1, 0.9), log_round(2, 0.3)]},
            {"delay": [log_round(1, 0.45, loads=[0.0045, 0.0055])], "transition": [log_round(1, 0.45)]},
            {"delay": [log_round(1, 0.2), log_round(2, 0.1), log_round(3, 0.05, check=True)],
             "transition": [log_round(1, 0.2, [added[0]], [added[1]], misses=[final_miss(added)]),
                            log_round(2, 0.1, misses=[final_miss(off, "centre")]),
                            log_round(3, 0.05, check=True, misses=[final_miss(added), final_miss(off)])]})
    for arc, log in zip(arcs, logs):
        arc.update(rounds=len(log["delay"]), log=log, nldm_axes=axes(8, 8), nldm_added=[], final_centres=[])
    arcs[2].update(final_centres=[list(off), list(added), list(other)],
                   nldm_added=[{"round": 1, "slews": [0.015], "loads": [0.0015]},
                               {"round": 2, "slews": [], "loads": [0.0025]}])


def montecarlo_data(sample="ci", flip=False):
    """Three arcs: nand2_1's delay axes 5x4 on one arc, its transition axes 4x6 on the other, inv_1's
    delay axes 6x5; every other grid is the base 4x4."""
    arcs = [{"cell": CELL, "arc": ["A", "Y", "negative_unate"], "states": [None, "B"],
             "axes": {"delay": axes(5, 4), "transition": axes(4, 4)}},
            {"cell": CELL, "arc": ["B", "Y", "negative_unate"], "states": [None, "A"],
             "axes": {"delay": axes(4, 4), "transition": axes(4, 6)}},
            {"cell": INV, "arc": ["A", "Y", "negative_unate"], "states": [None],
             "axes": {"delay": axes(6, 5), "transition": axes(4, 4)}}]
    found = {"corner": "tt_025C_1v80", "sample": sample, "run": RUN, "arcs": arcs[::-1] if flip else arcs,
             "cell_cpu_s": {"library": {"nand2_1": 10.4, "inv_1": 2.0}, "reference": {"nand2_1": 5.2}}}
    if sample in ("all", "committed"):
        refine(arcs)
        found["nldm_grown"] = {"cells": [INV],
                               "cpu_s": {"base tt_025C_1v80": 30.4, "max_capacitance tt_025C_1v80": 12.0}}
    return found


def write(tmp_path, sigma=None, agreement=None, montecarlo=None):
    (tmp_path / "sigma.json").write_text(sigma if isinstance(sigma, str) else json.dumps(sigma or sigma_data()))
    (tmp_path / "agree.json").write_text(agreement if isinstance(agreement, str)
                                         else json.dumps(agreement or agreement_data()))
    (tmp_path / "montecarlo.json").write_text(montecarlo if isinstance(montecarlo, str)
                                              else json.dumps(montecarlo or montecarlo_data()))
    return SimpleNamespace(sigma=tmp_path / "sigma.json", agreement=tmp_path / "agree.json",
                           montecarlo=tmp_path / "montecarlo.json", out=tmp_path / "reports" / "sigma.md",
                           run="make sigma-report")


@pytest.mark.parametrize("flip", [False, True])
def test_report_names_the_worst_entry_and_the_counts(tmp_path, flip):
    args = write(tmp_path, agreement=agreement_data(flip))
    assert report.main(args) == 0
    text = args.out.read_text()
    assert "`make sigma-report` at commit" in text and RUN in text
    assert ("| sigma grid | 2 | 0 | nand2_1 A->Y negative_unate when B, ocv_sigma_cell_fall at 0.01 ns, "
            "0.0005 pF | 6.1000 ps | 5.0000 ps | 0.880 |") in text
    assert "CI's sample measures no reference point between sigma points" in text
    assert "| sample standard deviation | 2 | 1 | 0.0 |" in text and "| regression | 2 | 0 | |" in text
    assert "| sigma grid | 2 | 14.75% | 22.00% |" in text
    assert "- a21oi_1: 3 entries" in text and "| library/a21oi_1 | 2 | 17, 42 |" in text
    assert "| 1.101 | over |" in text and "| 1.099 | within |" in text


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_rise_and_fall_go_to_their_own_class(flip):
    rise = compared_entry("cell_rise", 0.01, 0.0103, 0.0100)
    fall = compared_entry("cell_fall", 0.01, 0.0093, 0.0100, timing_sense="non_unate")
    classes = report.class_errors([fall, rise] if flip else [rise, fall])
    assert classes["cell_rise (unate)"] == [pytest.approx(3.0)]
    assert classes["cell_fall (non-unate)"] == [pytest.approx(-7.0)]
    assert sum(map(len, classes.values())) == 2


def test_both_senses_are_unate_and_slews_are_their_own_class():
    assert report.arc_class("ocv_sigma_rise_transition", "positive_unate") == "rise_transition (unate)"
    assert report.arc_class("fall_transition", "non_unate") == "fall_transition (non-unate)"


@pytest.mark.parametrize("flip", [False, True])
def test_greatest_residual_share_in_either_order(flip):
    small = sigma_entry("cell_rise", 0.01, estimate(0.004, residual_share=0.02), None)
    large = sigma_entry("cell_rise", 0.5, estimate(0.004, residual_share=0.40), None)
    [(name, count, median, top, entry)] = report.residual_rows([large, small] if flip else [small, large])
    assert name == "nand2_1 A->Y negative_unate when B" and count == 2
    assert (median, top, entry["slew_ns"]) == (pytest.approx(0.21), 0.40, 0.5)


def test_plain_difference_just_past_a_quarter():
    assert report.beyond(1.2501, 1.0) and report.beyond(0.7499, 1.0)
    assert not report.beyond(1.2499, 1.0) and not report.beyond(0.7501, 1.0)


def test_expected_plain_count_from_sampling_alone():
    entries = [{"library": estimate(1.0), "reference": estimate(1.0)}] * 1000
    assert 10 < report.expected_plain(entries) < 20


@pytest.mark.parametrize("which, name", [("sigma", "sigma"), ("agreement", "agreement"),
                                         ("montecarlo", "Monte Carlo")])
def test_missing_input_fails_and_writes_nothing(tmp_path, capsys, which, name):
    args = write(tmp_path)
    getattr(args, which).unlink()
    assert report.main(args) == 1
    assert f"no {name} file" in capsys.readouterr().err and not args.out.exists()


@pytest.mark.parametrize("sigma, agreement, message", [
    ("{", None, "does not parse"),
    (None, "[]", "not a JSON object"),
    ({k: v for k, v in sigma_data().items() if k != "spreads"}, None, "no spreads"),
    ({k: v for k, v in sigma_data("all").items() if k != "between_worst"}, None, "sigma.json: no between_worst"),
    ({**sigma_data(), "entries": [{**sigma_data()["entries"][0], "library": {"sigma_ns": 0.004}}]}, None,
     "no plain_sigma_ns"),
    (None, {k: v for k, v in agreement_data().items() if k != "parts"}, "no parts"),
    (None, {**agreement_data(), "entries": agreement_data()["entries"][:1]}, "counts 2 compared"),
    (None, {**agreement_data(), "run": "another run"}, "checks the Monte Carlo run"),
    (None, {**agreement_data(), "entries": [{**e, "cell": None} for e in agreement_data()["entries"]]},
     "is not a name"),
])
def test_garbled_input_fails_and_keeps_the_old_report(tmp_path, capsys, sigma, agreement, message):
    args = write(tmp_path, sigma, agreement)
    args.out.parent.mkdir()
    args.out.write_text("old report\n")
    assert report.main(args) == 1
    assert message in capsys.readouterr().err and args.out.read_text() == "old report\n"


# the sigma axes

CPU_ROWS = ["| inv_1 | 2 | 0 | 2 |", "| nand2_1 | 10 | 5 | 16 |", "| all | 12 | 5 | 18 |"]


def test_ci_axes_count_base_and_added_points_per_cell_and_kind(tmp_path):
    args = write(tmp_path)
    assert report.main(args) == 0
    text = args.out.read_text()
    section = text[text.index("## Sigma axes"):text.index("## Agreement")]
    assert "CI measures its sample on the sigma axes of the committed library" in section
    rows = [line for line in section.split("\n") if line.startswith("| inv_1 |") or line.startswith("| nand2_1 |")]
    # nand2_1: 2 arcs of 2 states; delay 2 x 20 + 2 x 16 points, transition 2 x 16 + 2 x 24
    assert rows == ["| inv_1 | delay | 1 | 1 | 16 | 30 | 14 | - | - | - |",
                    "| inv_1 | transition | 1 | 1 | 16 | 16 | 0 | - | - | - |",
                    "| nand2_1 | delay | 2 | 4 | 64 | 72 | 8 | - | - | - |",
                    "| nand2_1 | transition | 2 | 4 | 64 | 80 | 16 | - | - | - |"] + CPU_ROWS[:2]
    assert CPU_ROWS[2] in section


def refined_report(tmp_path, flip=False, sigma=None, agreement=None, montecarlo=None):
    args = write(tmp_path, sigma=sigma or sigma_data("all"), agreement=agreement or agreement_data(sample="all"),
                 montecarlo=montecarlo or montecarlo_data("all", flip))
    assert report.main(args) == 0
    return args.out.read_text()


@pytest.mark.parametrize("flip", [False, True])
def test_loop_s_last_worst_beside_the_sigma_step_s(tmp_path, flip):
    text = refined_report(tmp_path, flip)
    # nand2_1's last rounds end at 0.3 and 0.45, its first at 0.9
    assert "| nand2_1 | delay | 2 | 4 | 64 | 72 | 8 | 2 | 0.450 | 0.450 |" in text
    assert "| inv_1 | transition | 1 | 1 | 16 | 16 | 0 | 3 | 0.050 | 0.050 |" in text


@pytest.mark.parametrize("flip", [False, True])
def test_rounds_sum_the_cell_s_arcs_and_name_the_judging_round(tmp_path, flip):
    text = refined_report(tmp_path, flip)
    assert "| cell | kind | round 1 | round 2 | round 3 | judging round |" in text
    assert "| nand2_1 | delay | 3 | 0 | - | - |" in text
    assert "| inv_1 | delay | 0 | 0 | 0 | 3 |" in text and "| inv_1 | transition | 2 | 0 | 0 | 3 |" in text


def test_centres_of_final_cells_and_the_cells_measured_afresh(tmp_path):
    text = refined_report(tmp_path)
    # off the transition axes, and on them once added; the third lies on them by other points
    assert "| inv_1 | transition | 2 | 2 |" in text and "| inv_1 | delay | 1 | 0 |" in text
    assert "| nand2_1 | delay | 0 | 0 |" in text
    assert "| inv_1 | 3 | yes |" in text and "| nand2_1 | 0 | no |" in text
    assert "| base tt_025C_1v80 | 30 |" in text and "| all | 42 |" in text


def test_named_points_found_by_tolerance_with_their_share(tmp_path):
    text = refined_report(tmp_path)
    assert "| 0.5586348 ns, 0.04707337435 pF | between sigma points | 13.1000 ps | 12.0000 ps | 0.367 |" in text
    assert "| 0.96921425 ns, 0.07728359492 pF | on the sigma axes | 18.5000 ps | 20.0000 ps | 0.300 |" in text


def test_ci_does_not_measure_the_named_points(tmp_path):
    args = write(tmp_path)
    assert report.main(args) == 0
    assert "CI's sample does not measure the two points of inv_1 A->Y" in args.out.read_text()


@pytest.mark.parametrize("which, message", [
    ("sigma", "sigma.json: no reference sigma of inv_1 A->Y, ocv_sigma_fall_transition at 0.5586 ns, 47.07 fF"),
    ("agreement", "agree.json: M6 compared no between sigma points entry of inv_1 A->Y, "
                  "ocv_sigma_fall_transition at 0.5586 ns, 47.07 fF"),
])
def test_a_missing_named_point_fails_with_its_name(tmp_path, capsys, which, message):
    sigma, agreement = sigma_data("all"), agreement_data(sample="all")
    if which == "sigma":
        sigma["entries"] = [e for e in sigma["entries"] if e["slew_ns"] != NAMED[0][0]]
    else:
        agreement["entries"] = [e for e in agreement["entries"] if e["part"] == "grid"]
        agreement["parts"]["off_grid"]["compared"] = 0
    args = write(tmp_path, sigma=sigma, agreement=agreement, montecarlo=montecarlo_data("all"))
    assert report.main(args) == 1
    assert message in capsys.readouterr().err and not args.out.exists()


def without(found, key, k=0):
    found["arcs"][k] = {name: value for name, value in found["arcs"][k].items() if name != key}
    return found


@pytest.mark.parametrize("sample, montecarlo, message", [
    ("ci", "{", "does not parse"),
    ("ci", {k: v for k, v in montecarlo_data().items() if k != "arcs"}, "no arcs"),
    ("ci", {**montecarlo_data(), "run": "another run"}, "holds the Monte Carlo run 'another run'"),
    ("ci", montecarlo_data("all"), "holds the Monte Carlo run"),
    ("ci", {**montecarlo_data(), "arcs": [{**montecarlo_data()["arcs"][0], "axes": {"delays": axes(4, 4)}}]},
     "delays axes"),
    ("ci", {**montecarlo_data(), "arcs": [{**montecarlo_data()["arcs"][0], "axes": {"delay": [[0.01], []]}}]},
     "delay axes"),
    ("ci", {**montecarlo_data(), "arcs": [{**montecarlo_data()["arcs"][0], "axes": [axes(4, 4)]}]}, "axes"),
    ("all", without(montecarlo_data("all"), "log"), "montecarlo.json: arcs[0]: no log"),
    ("all", without(montecarlo_data("all"), "nldm_added", 2), "montecarlo.json: arcs[2]: no nldm_added"),
    ("all", {k: v for k, v in montecarlo_data("all").items() if k != "nldm_grown"},
     "montecarlo.json: no nldm_grown"),
])
def test_garbled_or_other_montecarlo_file_fails_and_keeps_the_old_report(tmp_path, capsys, sample, montecarlo,
                                                                         message):
    args = write(tmp_path, sigma=sigma_data(sample), agreement=agreement_data(sample=sample), montecarlo=montecarlo)
    args.out.parent.mkdir()
    args.out.write_text("old report\n")
    assert report.main(args) == 1
    assert message in capsys.readouterr().err and args.out.read_text() == "old report\n"


def test_named_points_of_a_left_out_kind_read_the_table_the_sigma_step_judged(tmp_path):
    # inv_1's transition axes are the base 4x4 of axes(4, 4), with library sigma 10 ps + 100 ps/ns slew
    # + 1000 ps/pF load, so the first point, off the axes, reads 10 + 55.86348 + 47.07337 ps
    sigma, agreement = sigma_data("all"), agreement_data(sample="all")
    sigma["left_out_tables"] = {"inv_1/transition": "between sigma points the refined table misses M6"}
    slews, loads = axes(4, 4)
    sigma["entries"] += [{**INV_ARC, "table": "fall_transition", "slew_ns": s, "load_pf": c, "on_grid": True,
                          "library": estimate(0.010 + 0.1 * s + 1.0 * c), "reference": estimate(0.01)}
                         for s in slews for c in loads]
    agreement["entries"] = [e for e in agreement["entries"] if e["cell"] != INV]
    for part in ("grid", "off_grid"):
        agreement["parts"][part]["compared"] = sum(1 for e in agreement["entries"] if e["part"] == part)
    args = write(tmp_path, sigma=sigma, agreement=agreement, montecarlo=montecarlo_data("all"))
    assert report.main(args) == 0
    text = args.out.read_text()
    written_ps = 10 + 100 * 0.5586348 + 1000 * 0.04707337435
    share = abs(written_ps - 12.0) / 3.0
    assert (f"| 0.5586348 ns, 0.04707337435 pF | between sigma points, left out of the file | {written_ps:.4f} ps "
            f"| 12.0000 ps | {share:.3f} |") in text
    assert "the table read is the one it judged" in text


def test_a_committed_sample_is_named_as_such_and_another_fails(tmp_path, capsys):
    args = write(tmp_path, sigma=sigma_data("committed"), agreement=agreement_data(sample="committed"),
                 montecarlo=montecarlo_data("committed"))
    assert report.main(args) == 0
    text = args.out.read_text()
    assert "every arc state on the committed axes" in text and "CI's" not in text
    assert "This run measures every arc state on the sigma axes of the committed library" in text
    assert "and the centre of every final cell" in text and "### Centres of final cells" in text
    assert "| inv_1 | transition | 2 | 0 | 0 | 3 |" in text and "| inv_1 | 3 | yes |" in text
    assert "| 0.5586348 ns, 0.04707337435 pF | between sigma points | 13.1000 ps | 12.0000 ps | 0.367 |" in text
    assert "second row is empty" not in text
    args = write(tmp_path, sigma=sigma_data("half"), agreement=agreement_data(sample="half"),
                 montecarlo=montecarlo_data("half"))
    assert report.main(args) == 1
    assert "none of 'all', 'ci' and 'committed'" in capsys.readouterr().err


@pytest.mark.parametrize("library, fails", [(True, False), (False, True)])
def test_a_named_point_the_committed_reference_run_did_not_measure(tmp_path, capsys, library, fails):
    """On the committed axes the second point is a sigma point that the library run measured and the
    reference run did not; with no library value either, the record is missing and the report fails."""
    sigma = sigma_data("committed")
    for entry in sigma["entries"]:
        if entry["cell"] == INV and entry["slew_ns"] == NAMED[1][0]:
            entry["reference"] = None
            entry["library"] = entry["library"] if library else None
    agreement = agreement_data(sample="committed")
    agreement["entries"] = [e for e in agreement["entries"] if not (e["cell"] == INV and e["part"] == "grid")]
    agreement["parts"]["grid"]["compared"] = sum(1 for e in agreement["entries"] if e["part"] == "grid")
    args = write(tmp_path, sigma=sigma, agreement=agreement, montecarlo=montecarlo_data("committed"))
    assert report.main(args) == (1 if fails else 0)
    if fails:
        assert "no reference sigma of inv_1 A->Y, ocv_sigma_fall_transition at 0.969 ns, 77.28 fF" in \
            capsys.readouterr().err
        return
    text = args.out.read_text()
    assert "| 0.5586348 ns, 0.04707337435 pF | between sigma points | 13.1000 ps | 12.0000 ps | 0.367 |" in text
    assert "| 0.969 ns, 0.07728 pF | on the sigma axes, not measured by the reference run | - | - | - |" in text
    assert "has no reference value in this run and is not compared" in text
