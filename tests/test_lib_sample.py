import json
import re
from pathlib import Path

import pytest

from kerrow import cache, corners, discovery, jobs, kit
from kerrow.characterise import power_proof
from kerrow.characterise.library import header_thresholds
from kerrow.liberty import header as libheader
from kerrow.liberty import reader
from kerrow.variation import ci_sample, lvf, montecarlo, sigma_proof

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
CI = ROOT / "lib" / "ci" / "kerrow__tt_025C_1v80.lib"
TT = "tt_025C_1v80"
OCV = ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall", "ocv_sigma_rise_transition", "ocv_sigma_fall_transition")
CELLS = ("a21oi_1", "o2bb2a_2", "mux2i_1", "xnor2_1", "maj3_4", "buf_8", "inv_1", "nand2_1")


def cells(path):
    assert path.exists(), f"{path} is missing"
    return re.findall(r'^\s*cell \("([^"]+)"\)', path.read_text(), re.M)


def groups(tables):
    return {key[:4] for key in tables}


def left_out():
    """(cell, kind) of the lvf: rows of signoff/pending."""
    rows = re.findall(r"^lvf:(\S+)/(delay|transition)\s", (ROOT / "signoff" / "pending").read_text(), re.M)
    return set(rows)


@pytest.mark.parametrize("cell", CELLS)
def test_every_timing_group_of_the_tt_sample_has_its_sigma_tables(cell):
    name = f"sky130_fd_sc_hd__{cell}"
    assert name in cells(FULL), f"{cell} is not in {FULL.name}"
    tables = reader.read_tables(FULL, name)
    wanted = [kind for kind in OCV if (cell, "transition" if "transition" in kind else "delay") not in left_out()]
    assert wanted, f"{cell}: every sigma table is left out"
    for group in groups(tables):
        missing = [kind for kind in wanted if group + (kind,) not in tables]
        assert not missing, f"{cell} {group}: no {missing}"


def test_the_ci_copy_holds_the_same_tables_and_sigma_tables_of_ci_s_sample_only():
    assert cells(CI) == cells(FULL)
    for name in cells(CI):
        full, ci = reader.read_tables(FULL, name), reader.read_tables(CI, name)
        assert set(ci) <= set(full), f"{name}: the CI copy holds a table the library lacks"
        for key, table in ci.items():
            assert (table.index_1, table.index_2, table.values) == \
                (full[key].index_1, full[key].index_2, full[key].values), f"{name} {key} differs"
        assert {k for k in full if k[4] not in OCV} <= set(ci), f"{name}: the CI copy lacks an NLDM table"
        sampled = name.split("__", 1)[1] in ci_sample.CI_SAMPLE
        assert any(k[4] in OCV for k in ci) == sampled, f"{name}: sigma tables in the CI copy, in CI's sample {sampled}"


def run_lines(path):
    """The lines of a committed sample or report that name a commit."""
    return [line for line in path.read_text().splitlines()[:12] if "commit " in line]


@pytest.mark.parametrize("path", sorted((ROOT / "lib").rglob("*.lib")) + sorted((ROOT / "reports").glob("*.md")),
                         ids=lambda p: str(p.relative_to(ROOT)))
def test_committed_files_name_a_committed_tree(path):
    lines = run_lines(path)
    assert lines, f"{path.name} names no commit in its opening lines"
    for line in lines:
        assert "+changes" not in line and "-dirty" not in line, f"{path.name} was made on an uncommitted tree"


def test_the_ci_copy_says_it_holds_ci_sample_only():
    comment = CI.read_text().splitlines()[0]
    assert "CI's fixed sample of arc states only" in comment
    assert "every arc state" in FULL.read_text().splitlines()[0]


def test_maj3_4_fall_power_at_its_first_grid_point(tmp_path):
    """The tt sample's maj3_4 B fall_power at 0.01 ns and 0.5 fF, where the output falls fastest and
    a node of the first stage goes on charging for about a nanosecond after it, against the power
    proof's second simulation."""
    views = tmp_path / "views"
    views.mkdir()
    (views / "maj3_4.json").write_text(json.dumps({"cell": kit.full_name("maj3_4"), "file": str(kit.spice_file())}))
    checks = [c for c in power_proof.plan(FULL, "tt_025C_1v80", ["maj3_4"], views)
              if c.group == "internal_power B" and c.figure == "fall_power at 0.01 ns, 0.0005 pF"]
    assert len(checks) == 1, "no first-point check of maj3_4 B fall_power"
    verdicts, _ = power_proof.judge(checks, 2, tmp_path)
    assert verdicts == ["ok"], power_proof.line(checks[0], verdicts[0])


def cell_of_tables(name, tables):
    """A writer dict holding the NLDM tables of a written cell, as montecarlo.state_plan reads them."""
    pins = {}
    for (pin, related, sense, when, kind), table in tables.items():
        if kind.startswith("ocv_sigma"):
            continue
        group = pins.setdefault(pin, {}).setdefault((related, sense, when), {
            "related_pin": related, "timing_sense": sense, "when": when,
            "index_1": list(table.index_1), "index_2": list(table.index_2)})
        group[kind] = table.values
    return {"name": name, "pins": [{"name": pin, "timing": list(groups.values())} for pin, groups in pins.items()]}


def reference_sigma(tmp_path, short, state_key, table, point):
    """The reference run's regression sigma (ns) of one arc state's table at one point, as M6 takes it:
    seeds 1001-1100 of the kit's local mismatch at tt, the nominal window from the written tables."""
    name = kit.full_name(short)
    view = discovery.discover(short, out_dir=tmp_path / "views")
    cell = cell_of_tables(name, reader.read_tables(FULL, name))
    plan = montecarlo.state_plan(view, cell, {state_key: [point]}, between=True)
    assert len(plan) == 1, f"{short} has no state {state_key}"
    header = libheader.read_header(corners.header_liberty(corners.corner(TT)))
    version = cache.ngspice_version(tmp_path / "cache", run_root=tmp_path / "run")
    run = montecarlo.SampleRun(TT, [name], {name: view}, "reference", {name: [plan]}, version,
                               header_thresholds(header), tmp_path / "cache")
    _, failures = jobs.run(run.jobs(), workers=2, run_root=tmp_path / "run")
    assert not failures, failures
    samples = lvf.RunSamples(run, name)
    entry = state_key + tuple(point)
    assert samples.complete(entry), f"{len(samples.good(entry))} good samples"
    return samples.estimate(entry, table, lvf.device_sigmas(samples.devices, corners.corner(TT))).sigma


def test_a21oi_1_fall_transition_sigma_at_the_centre_of_its_last_load_interval(tmp_path):
    """a21oi_1 A1->Y when A2&!B1, ocv_sigma_fall_transition at 0.9692 ns and 50.64 fF, the middle of
    0.8631 to 1.0754 ns by 30.87 to 70.41 fF, where the sigma bends upward across the last load
    interval: the written table, interpolated as OpenSTA does, against the reference run there (M6)."""
    name = kit.full_name("a21oi_1")
    point = (0.96921425, 0.05063887626)
    state = ("A1", "Y", "negative_unate", "A2&!B1")
    reference_ns = reference_sigma(tmp_path, "a21oi_1", state, "fall_transition", point)
    tables = reader.read_tables(FULL, name)
    for when in ("A2&!B1", None):
        written_ns = tables[("Y", "A1", "negative_unate", when, "ocv_sigma_fall_transition")].lookup(*point)
        share = abs(written_ns - reference_ns) / sigma_proof.bound_ns(reference_ns)
        assert share <= 1.0, (f"when {when}: written {written_ns * 1e3:.3f} ps against the reference run's "
                              f"{reference_ns * 1e3:.3f} ps, {share:.2f} of M6's bound")
