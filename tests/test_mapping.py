"""C3: Yosys maps the 4-bit adder onto every written library, with its cells alone, and proves the result."""
import json
import os
import re
import sys
import tempfile
from collections import Counter
from pathlib import Path

import pytest

from kerrow import tools

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "mapping"
LIB_DIR = ROOT / "build" / "lib"
DESIGN = ROOT / "designs" / "adder4.v"
TOP = "adder4"
PROVED = "SAT proof finished - no model found: SUCCESS!"
ABC_NEEDS = "ABC maps only onto three or more cells with an inverter and a buffer among them"
COMMITTED_LIB = ROOT / "lib" / "kerrow__tt_025C_1v80.lib"
LONG_TMPDIR_CHARS = 90


class MappingError(RuntimeError):
    """A library that the design cannot be mapped onto, or a mapped netlist that is not the design."""


def written_libraries(lib_dir=LIB_DIR):
    libraries = sorted(Path(lib_dir).glob("kerrow__*.lib"))
    if not libraries:
        raise MappingError(f"{lib_dir}: no kerrow__*.lib has been written")
    return libraries


def run_yosys(script, work_dir, **files):
    """One Tcl script of cases/mapping under yosys; returns (status, printed lines, log text)."""
    work_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KERROW_OUT=str(work_dir))
    env.update({f"KERROW_{name.upper()}": str(path) for name, path in files.items()})
    log = work_dir / f"{Path(script).stem}.log"
    log.unlink(missing_ok=True)
    try:
        done = tools.yosys(["-q", "-l", str(log), "-c", str(CASES / script)], cwd=work_dir, env=env, log=log,
                           capture_output=True, text=True)
    except tools.ToolError as error:
        raise MappingError(str(error)) from error
    printed = [line.strip() for line in (done.stdout + done.stderr).splitlines() if line.strip()]
    return done.returncode, printed, log.read_text() if log.is_file() else ""


def library_cells(library_json):
    """Names of the cells that yosys read from the library (its blackbox modules)."""
    modules = json.loads(Path(library_json).read_text())["modules"]
    return {name for name, module in modules.items() if "blackbox" in module.get("attributes", {})}


def cells_used(netlist, top, library):
    """Counter of cell types in the mapped top module; anything but a library cell raises."""
    modules = netlist.get("modules", {})
    if set(modules) != {top}:
        raise MappingError(f"the mapped netlist holds modules {sorted(modules)}, expected {top} alone")
    used = Counter(cell["type"] for cell in modules[top].get("cells", {}).values())
    if not used:
        raise MappingError(f"{top} was mapped to no cells")
    foreign = sorted(set(used) - set(library))
    if foreign:
        raise MappingError(f"{top} was mapped with cells that are not in the library: {', '.join(foreign)}")
    return used


def prove_equal(design, top, lib, netlist, work_dir):
    """The mapped netlist, its cells modelled from their Liberty functions, proved equal to the design."""
    status, printed, log = run_yosys("prove.tcl", Path(work_dir), lib=Path(lib).resolve(),
                                     design=Path(design).resolve(), top=top, netlist=Path(netlist).resolve())
    if status == 0 and PROVED in log:
        return

    # the counterexample's inputs and both sides' outputs
    values = re.findall(r"^\s*\\((?:in|gold|gate)_\w+)\s+(-?\d+)\s", log, re.M)
    found = " ".join(f"{name}={value}" for name, value in values) or "; ".join(printed[-3:]) or "no output"
    raise MappingError(f"{netlist} is not proved equal to {design} on {Path(lib).name}: {found}")


def map_library(lib, work_dir, design=DESIGN, top=TOP):
    """Maps the design onto one Liberty file and proves the result; returns the Counter of cells used."""
    lib, design, work_dir = Path(lib).resolve(), Path(design).resolve(), Path(work_dir)
    if not lib.is_file():
        raise MappingError(f"{lib}: no such library")
    work_dir.mkdir(parents=True, exist_ok=True)
    for name in ("library.json", "mapped.json", "mapped.v"):
        (work_dir / name).unlink(missing_ok=True)

    status, printed, _ = run_yosys("map.tcl", work_dir, lib=lib, design=design, top=top)
    if status != 0:
        said = "; ".join(line for line in printed if not line.startswith("Warning:")) or "no output"
        hint = f" ({ABC_NEEDS})" if "ABC" in said else ""
        cells = library_cells(work_dir / "library.json") if (work_dir / "library.json").is_file() else set()
        raise MappingError(f"{lib.name}: yosys cannot map {top} onto its cells "
                           f"[{', '.join(sorted(cells)) or 'none read'}]: {said}{hint}")

    used = cells_used(json.loads((work_dir / "mapped.json").read_text()), top,
                      library_cells(work_dir / "library.json"))
    prove_equal(design, top, lib, work_dir / "mapped.v", work_dir)
    return used


def cells_text(used):
    return ", ".join(f"{count} {name}" for name, count in sorted(used.items()))


def main(argv=None):
    """Maps the adder onto each library named, or onto every build/lib/kerrow__*.lib; 1 if any fails."""
    names = sys.argv[1:] if argv is None else argv
    try:
        libraries = [Path(name) for name in names] or written_libraries()
    except MappingError as error:
        print(f"mapping FAIL {error}")
        return 1

    failed = 0
    with tempfile.TemporaryDirectory(prefix="kerrow-mapping-") as work:
        for k, lib in enumerate(libraries):
            try:
                used = map_library(lib, Path(work) / f"{k}_{lib.stem}")
            except MappingError as error:
                print(f"mapping FAIL {error}")
                failed += 1
                continue
            print(f"mapping PASS {lib}: {TOP} in {sum(used.values())} cells: {cells_text(used)}")
    return 1 if failed else 0


def test_every_written_library_maps_the_adder(tmp_path):
    failures = []
    for lib in written_libraries():
        try:
            used = map_library(lib, tmp_path / lib.stem)
        except MappingError as error:
            failures.append(str(error))
            continue
        print(f"{lib.name}: {cells_text(used)}")
    assert not failures, "\n".join(failures)


def test_three_cell_library_maps_with_its_own_cells(tmp_path, capsys):
    used = map_library(CASES / "three_cells.lib", tmp_path)
    assert set(used) <= {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_8"}
    assert main([str(CASES / "three_cells.lib")]) == 0
    assert "mapping PASS" in capsys.readouterr().out


@pytest.mark.parametrize("name, said", [("two_cells", "only 2 cell classes"),
                                        ("no_buffer", "ABC failed"), ("no_inverter", "ABC failed")])
def test_library_that_cannot_map_is_refused(tmp_path, name, said):
    with pytest.raises(MappingError, match=f"{name}.lib: yosys cannot map adder4") as refused:
        map_library(CASES / f"{name}.lib", tmp_path)
    assert said in str(refused.value) and ABC_NEEDS in str(refused.value)


@pytest.fixture
def no_terminal(tmp_path, monkeypatch):
    """The environment of a CI job: no TERM, COLUMNS or LINES, and a TMPDIR of 90 characters or more."""
    for name in ("TERM", "COLUMNS", "LINES"):
        monkeypatch.delenv(name, raising=False)
    long_tmp = tmp_path / ("t" * max(1, LONG_TMPDIR_CHARS - len(str(tmp_path)) - 1))
    long_tmp.mkdir()
    monkeypatch.setenv("TMPDIR", str(long_tmp))
    assert len(str(long_tmp)) >= LONG_TMPDIR_CHARS
    return long_tmp


@pytest.mark.parametrize("lib", [CASES / "three_cells.lib", COMMITTED_LIB], ids=["three_cells", "committed_tt"])
def test_adder_maps_with_no_terminal_and_a_long_tmpdir(tmp_path, no_terminal, lib):
    used = map_library(lib, tmp_path / "work")
    assert sum(used.values()) > 0


def test_long_tmpdir_left_to_yosys_stalls_after_abc(tmp_path, no_terminal):
    """The stall that tools.yosys removes: the same map with the long TMPDIR passed through outlives
    its wait although abc has written its netlist."""
    env = dict(os.environ, KERROW_LIB=str(CASES / "three_cells.lib"), KERROW_DESIGN=str(DESIGN), KERROW_TOP=TOP,
               KERROW_OUT=str(tmp_path))
    with pytest.raises(tools.ToolError, match="yosys ran past its wait of 10 s"):
        tools.run(["yosys", "-q", "-c", str(CASES / "map.tcl")], wait_s=10, cwd=tmp_path, env=env,
                  capture_output=True, text=True)
    assert list(no_terminal.glob("yosys-abc-*/output.blif"))
    assert not (tmp_path / "mapped.json").exists()


def test_two_cell_library_fails_the_script(capsys):
    assert main([str(CASES / "two_cells.lib")]) == 1
    printed = capsys.readouterr().out
    assert "mapping FAIL two_cells.lib" in printed
    assert "sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__buf_8" in printed


def test_design_off_in_one_vector_fails_the_proof(tmp_path):
    map_library(CASES / "three_cells.lib", tmp_path)
    with pytest.raises(MappingError, match="not proved equal") as refused:
        prove_equal(CASES / "adder4_one_off.v", TOP, CASES / "three_cells.lib", tmp_path / "mapped.v",
                    tmp_path / "proof")
    assert "in_a=15 in_b=15 in_cin=1" in str(refused.value)


def netlist_of(*types, modules=(TOP,)):
    cells = {f"u{k}": {"type": kind} for k, kind in enumerate(types)}
    return {"modules": {name: {"cells": cells if name == TOP else {}} for name in modules}}


def test_only_library_cells_pass():
    library = {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"}
    used = cells_used(netlist_of("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__inv_1"),
                      TOP, library)
    assert used == Counter({"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__nand2_1": 1})
    for odd in ("$_AND_", "sky130_fd_sc_hd__nor2_1"):
        with pytest.raises(MappingError, match=re.escape(odd)):
            cells_used(netlist_of("sky130_fd_sc_hd__inv_1", odd), TOP, library)
    with pytest.raises(MappingError, match="no cells"):
        cells_used(netlist_of(), TOP, library)
    with pytest.raises(MappingError, match="expected adder4 alone"):
        cells_used(netlist_of("sky130_fd_sc_hd__inv_1", modules=(TOP, "sky130_fd_sc_hd__inv_1")), TOP, library)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(MappingError, match="no kerrow__"):
        written_libraries(tmp_path)
    with pytest.raises(MappingError, match="no such library"):
        map_library(tmp_path / "kerrow__tt_025C_1v80.lib", tmp_path / "missing")

    text = (CASES / "three_cells.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match="garbled.lib: yosys cannot map"):
        map_library(garbled, tmp_path / "garbled")

    with pytest.raises(MappingError, match="no such|cannot map"):
        map_library(CASES / "three_cells.lib", tmp_path / "no_design", design=tmp_path / "none.v")

    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        map_library(CASES / "three_cells.lib", tmp_path / "no_yosys")


if __name__ == "__main__":
    sys.exit(main())
