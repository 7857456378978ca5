import argparse
import json
from pathlib import Path

import pytest

from kerrow import cli, jobs, kit, ngspice
from kerrow.discovery.netlist import read_subckt

TREE_BUILD = Path(cli.__file__).resolve().parents[1] / "build"
UNKNOWN_CORNER = ("CornerError: unknown corner 'nosuchcorner' "
                  "(known: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)")
NO_WORKERS = "JobError: workers must be a count of at least 1, not 0"

# every folder or file a command writes, pointed into {w}
PATHS = {
    "build": "--out-dir {w}/lib --discovery {w}/discovery --run-root {w}/run",
    "montecarlo": "--lib-dir {w}/lib --discovery {w}/discovery --cache {w}/cache --run-root {w}/run",
    "sigma": "--lib-dir {w}/lib --discovery {w}/discovery --cache {w}/cache --run-root {w}/run "
             "--committed {w}/committed",
    "prove": "--discovery {w}/discovery --lib {w}/lib/kerrow.lib --sigma {w}/lib/sigma.json "
             "--lib-dir {w}/lib --out {w}/lib/agreement.json --run-root {w}/run",
    "bench": "--discovery {w}/discovery --lib-dir {w}/lib",
    "report": "--signoff {w}/signoff --lib-dir {w}/lib --out {w}/report.md --sigma {w}/lib/sigma.json "
              "--agreement {w}/lib/agreement.json",
}


def listing(folder):
    return {p: p.stat().st_mtime_ns for p in folder.rglob("*")} if folder.exists() else {}


@pytest.fixture
def tree_build():
    """The tree's build/ is left as the test found it."""
    tree = listing(TREE_BUILD)
    yield
    assert listing(TREE_BUILD) == tree


@pytest.fixture
def work(tmp_path, monkeypatch, tree_build):
    """An empty working folder that stays empty, and no job or ngspice allowed to start."""
    def refuse(*_args, **_kwargs):
        raise AssertionError("a job or ngspice was started")

    monkeypatch.setattr(jobs, "run", refuse)
    monkeypatch.setattr(ngspice, "session", refuse)
    folder = tmp_path / "work"
    folder.mkdir()
    monkeypatch.chdir(folder)
    yield folder
    assert listing(folder) == {}


def kerrow(command, folder):
    words = command.split()
    return cli.main(words + PATHS[words[0]].format(w=folder).split())


# worker counts

@pytest.mark.parametrize("command", [
    "prove discovery -j 0",
    "prove power --corner tt_025C_1v80 -j 0",
    "prove sigma -j 0",
    "prove sensitivity -j 0",
    "build --corners tt_025C_1v80 --cells inv_1 -j 0",
    "montecarlo -j 0",
])
def test_zero_workers_fail(command, work, capsys):
    assert kerrow(command, work) == 1
    name = " ".join(command.split()[:2]) if command.startswith("prove") else command.split()[0]
    assert capsys.readouterr().err == f"kerrow {name}: {NO_WORKERS}\n"


def test_one_worker_and_known_corners_pass_the_check():
    assert jobs.check_workers(1) == 1
    args = argparse.Namespace(corner="tt_025C_1v80", corners=["ss_100C_1v60", "ff_n40C_1v95"], jobs=1)
    assert cli.check_arguments(args) is None


# corners

@pytest.mark.parametrize("command, name", [
    ("sigma --corner nosuchcorner", "sigma"),
    ("montecarlo --corner nosuchcorner", "montecarlo"),
    ("prove sigma --corner nosuchcorner", "prove sigma"),
    ("prove power --corner nosuchcorner", "prove power"),
    ("prove sensitivity --corner nosuchcorner", "prove sensitivity"),
    ("build --corners tt_025C_1v80 nosuchcorner --cells inv_1", "build"),
    ("bench --corner nosuchcorner --cells inv_1", "bench"),
    ("report refinement --corners nosuchcorner", "report refinement"),
])
def test_unknown_corner_fails_naming_the_known_ones(command, name, work, capsys):
    assert kerrow(command, work) == 1
    assert capsys.readouterr().err == f"kerrow {name}: {UNKNOWN_CORNER}\n"


def test_montecarlo_failure_names_the_command_once(work, tmp_path, capsys):
    cache = tmp_path / "cache"
    cache.mkdir()
    (cache / "ngspice-version.json").write_text("{garbled")
    assert cli.main(["montecarlo", "--cache", str(cache), "--lib-dir", f"{work}/lib", "--discovery",
                     f"{work}/discovery", "--run-root", f"{work}/run"]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"kerrow montecarlo: CacheError: {cache}/ngspice-version.json: garbled")
    assert err.count("kerrow") == 1


# discover --netlist

@pytest.fixture
def nand2_file(tmp_path):
    """The kit's nand2_1 subcircuit alone in a file, under its full name and, renamed, its short one."""
    text = read_subckt(kit.spice_file(), kit.full_name("nand2_1")).text
    full = tmp_path / "full.sp"
    full.write_text(text + "\n")
    short = tmp_path / "short.sp"
    short.write_text(text.replace(kit.full_name("nand2_1"), "nand2_1") + "\n")
    return full, short


@pytest.mark.parametrize("cell, netlist, found", [
    ("nand2_1", "full.sp", "sky130_fd_sc_hd__nand2_1"),
    ("sky130_fd_sc_hd__nand2_1", "full.sp", "sky130_fd_sc_hd__nand2_1"),
    ("nand2_1", "short.sp", "nand2_1"),
])
def test_netlist_cell_found_by_short_or_exact_name(cell, netlist, found, nand2_file, tree_build, tmp_path, capsys):
    out = tmp_path / "discovery"
    assert cli.main(["discover", cell, "--netlist", str(tmp_path / netlist), "--out", str(out), "--quiet"]) == 0
    assert capsys.readouterr().out == f"discover {cell}: 2 timing groups, functions Y = (!A) | (!B)\n"
    assert json.loads((out / "nand2_1.json").read_text())["cell"] == found


def test_netlist_cell_in_neither_form_fails_naming_the_file(nand2_file, tree_build, tmp_path, capsys):
    out = tmp_path / "discovery"
    assert cli.main(["discover", "nosuchcell", "--netlist", str(nand2_file[0]), "--out", str(out)]) == 1
    assert capsys.readouterr().err == (f"discover nosuchcell: {nand2_file[0]}:7: no .subckt nosuchcell or "
                                       f"sky130_fd_sc_hd__nosuchcell up to the end of the file\n")
    assert listing(out) == {}
