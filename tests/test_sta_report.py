import re
import shutil
from pathlib import Path

import pytest

from kerrow import kit
from kerrow.characterise.library import load_view
from kerrow.studies import sta_report, stage_design
from kerrow.studies.sta_report import REPORT_STEP_NS, StaError, held_ports, parse, run_sta

ROOT = Path(__file__).parents[1]
LIBRARY = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
DISCOVERY = ROOT / "build" / "discovery"
WHERE = "stage.log"
# sta's splash on this machine, which stage.tcl's run turns off with -no_splash
BANNER = """OpenSTA 3.1.0 GITDIR-NOT Copyright (c) 2026, Parallax Software, Inc.
License GPLv3: GNU GPL version 3 <http://gnu.org/licenses/gpl.html>

This is free software, and you are free to change and redistribute it
under certain conditions; type `show_copying' for details. 
This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.
"""
WARNING = "Warning 366: stage.tcl line 1, port 'nothere' not found."


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    """The committed stage's paths and one real OpenSTA run on them: (design, paths, Verilog, timing, report
    text)."""
    design = stage_design.read_design()
    netlist = stage_design.stage_netlist(design.chain_stages)
    views = {c: load_view(kit.full_name(c), DISCOVERY) for c in stage_design.CELLS}
    paths = stage_design.timed_paths(netlist, views, design)
    folder = tmp_path_factory.mktemp("sta")
    verilog = folder / "stage.v"
    verilog.write_text(stage_design.verilog(netlist, "test"))
    timing = run_sta(LIBRARY, verilog, design, paths, folder / WHERE)
    return design, paths, verilog, timing, (folder / WHERE).read_text()


def block(text, marker):
    """(start, end) of the block from the marker line up to the next kerrow_ line."""
    start = text.index(marker + "\n")
    return start, text.index("kerrow_", start + len(marker))


def edited(text, marker, old, new):
    start, end = block(text, marker)
    assert old in text[start:end], (marker, old)
    return text[:start] + text[start:end].replace(old, new, 1) + text[end:]


def arrival(text, marker):
    start, end = block(text, marker)
    return float(re.search(r"(\S+)\s+data arrival time", text[start:end]).group(1))


def test_every_path_has_a_mean_and_a_positive_sigma(stage):
    _, paths, _, timing, _ = stage
    assert set(timing) == {p.name for p in paths}
    for p in paths:
        t = timing[p.name]
        assert t["sigma_ns"] > 0, p.name
        assert [a["instance"] for a in t["arcs"]] == [a.instance for a in p.arcs]
        assert [a["cell"] for a in t["arcs"]] == [a.cell for a in p.arcs]
        # each printed delay and the arrival are rounded by half a step
        rounding_ns = (len(p.arcs) + 1) * REPORT_STEP_NS / 2 + 1e-12
        assert abs(sum(a["delay_ns"] for a in t["arcs"]) - t["mean_ns"]) <= rounding_ns, p.name


def test_carry_falls_slower_than_it_rises(stage):
    timing = stage[3]
    assert timing["c0_fall_c4"]["mean_ns"] > timing["c0_rise_c4"]["mean_ns"]


def test_banner_is_read(stage):
    _, paths, _, timing, text = stage
    assert parse(BANNER + text, WHERE, paths) == timing


def test_held_ports_are_the_stage_inputs():
    high, low = held_ports(stage_design.Design(5, 1.6, 0.05))
    assert (high, low) == (["a0", "a1", "a2", "a3", "tie_hi"], ["b0", "b1", "b2", "b3", "tie_lo"])
    with pytest.raises(StaError, match="port a0 held at 2"):
        held_ports(stage_design.Design(5, 1.6, 0.05, a=2))


@pytest.mark.parametrize("which", ["library", "Verilog"])
def test_missing_input_file_fails(stage, tmp_path, which):
    design, paths, verilog, _, _ = stage
    missing = tmp_path / "missing"
    lib_path, verilog_path = (missing, verilog) if which == "library" else (LIBRARY, missing)
    with pytest.raises(StaError, match=f"{missing}: no {which} file"):
        run_sta(lib_path, verilog_path, design, paths, tmp_path / WHERE)


def test_sta_not_on_path_fails(stage, tmp_path, monkeypatch):
    design, paths, verilog, _, _ = stage
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        run_sta(LIBRARY, verilog, design, paths, tmp_path / WHERE)


@pytest.mark.parametrize("which, garbled", [("library", "library (x) { garbled\n"), ("Verilog", "module stage (c0;\n")])
def test_garbled_input_file_fails(stage, tmp_path, which, garbled):
    design, paths, verilog, _, _ = stage
    bad = tmp_path / "garbled"
    bad.write_text(garbled)
    lib_path, verilog_path = (bad, verilog) if which == "library" else (LIBRARY, bad)
    with pytest.raises(StaError, match=f"(?s)sta exited with 1.*Error: .*{re.escape(str(bad))} line"):
        run_sta(lib_path, verilog_path, design, paths, tmp_path / WHERE)
    assert "syntax error" in (tmp_path / WHERE).read_text()


def test_hung_sta_fails(stage, tmp_path, monkeypatch):
    design, paths, verilog, _, _ = stage
    hung = tmp_path / "sta"
    hung.write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 30\n")
    hung.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(sta_report, "WAIT_S", 0.2)
    with pytest.raises(StaError, match="sta ran past its wait of 0.2 s"):
        run_sta(LIBRARY, verilog, design, paths, tmp_path / WHERE)


def without_block(text, marker):
    start, end = block(text, marker)
    return text[:start] + text[end:]


def doubled_block(text, marker):
    start, end = block(text, marker)
    return text[:end] + text[start:end] + text[end:]


def emptied_block(text, marker):
    start, end = block(text, marker)
    return text[:start] + marker + "\nNo paths found.\n" + text[end:]


FAULTS = {
    "unknown line": (lambda t: edited(t, "kerrow_path c0 fall s3 0", "Path Type: max", "Path Type: max\nslack (MET)"),
                     r"line \d+: not a line OpenSTA prints .*slack \(MET\)"),
    "missing block": (lambda t: without_block(t, "kerrow_path c0 fall c4 3"), "no report of c0_fall_c4 at quantile 3"),
    "doubled block": (lambda t: doubled_block(t, "kerrow_path c0 rise s1 0"),
                      r"line \d+: a second report of c0 rise s1"),
    "no paths": (lambda t: emptied_block(t, "kerrow_path req rise done 3"), r"line \d+: OpenSTA found no path"),
    "cut short": (lambda t: t.split("kerrow_done")[0], "no kerrow_done line"),
    "end edge": (lambda t: edited(t, "kerrow_path c0 fall c4 0", "v c4 (out)", "^ c4 (out)"),
                 r"line \d+: c0_fall_c4 ends on a rise edge, not fall"),
    "start edge": (lambda t: edited(t, "kerrow_path c0 rise s2 3", "^ c0 (in)", "v c0 (in)"),
                   r"line \d+: c0_rise_s2 starts on a fall edge, not rise"),
    "instances": (lambda t: edited(t, "kerrow_path c0 rise c4 0", "carry1/X (", "chain1/X ("),
                  r"line \d+: c0_rise_c4 passes carry0 chain1 carry2 carry3, not carry0 carry1"),
    "warning": (lambda t: edited(t, "kerrow_path c0 fall s0 0", "Path Type: max", "Path Type: max\n" + WARNING),
                r"line \d+: OpenSTA says .*Warning 366"),
    "no pocv line": (lambda t: t.replace("kerrow_pocv_mode normal\n", ""),
                     r"line \d+: a report before the kerrow_pocv"),
    "scalar pocv": (lambda t: t.replace("kerrow_pocv_mode normal", "kerrow_pocv_mode scalar"),
                    r"line 1: OpenSTA's pocv mode is 'scalar'"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_broken_report_fails(stage, fault):
    _, paths, _, _, text = stage
    edit, message = FAULTS[fault]
    with pytest.raises(StaError, match=f"^{re.escape(WHERE)}.*{message}"):
        parse(edit(text), WHERE, paths)


@pytest.mark.parametrize("steps, fails", [(-1, False), (-2, True)])
def test_sigma_below_zero_past_the_rounding_fails(stage, steps, fails):
    _, paths, _, _, text = stage
    mean_ns = arrival(text, "kerrow_path c0 fall s0 0")
    q3_ns = arrival(text, "kerrow_path c0 fall s0 3")
    text = edited(text, "kerrow_path c0 fall s0 3", f"{q3_ns:.6f}   data arrival time",
                  f"{mean_ns + steps * REPORT_STEP_NS:.6f}   data arrival time")
    if fails:
        with pytest.raises(StaError, match="c0_fall_s0 arrives at .* before its mean"):
            parse(text, WHERE, paths)
    else:
        assert parse(text, WHERE, paths)["c0_fall_s0"]["sigma_ns"] == pytest.approx(steps * REPORT_STEP_NS / 3)
