import json
import re
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.characterise import power_proof
from kerrow.liberty import reader
from kerrow.variation import ci_sample

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
CI = ROOT / "lib" / "ci" / "kerrow__tt_025C_1v80.lib"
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
