import json
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from kerrow import kit, ngspice, tools

CASES = Path(__file__).parent / "cases" / "ngspice"
ROOT = Path(__file__).parent.parent
# resident growth from point 100 to point 1,000 of one worker. Measured growth with `destroy all`
# was 0.0 MB; without it the 900 kept plots of this deck (10 ps step, 1 ns) grew it by about 24 MB.
RSS_GROWTH_MB = 5.0
POINTS = 1000


def subckt(cell):
    """The kit's own .subckt text of one cell."""
    text = kit.spice_file().read_text()
    found = re.search(rf"^\.subckt {re.escape(kit.full_name(cell))} .*?^\.ends", text, re.S | re.M | re.I)
    assert found, f"{cell} is not in {kit.spice_file()}"
    return found.group(0)


def kit_deck(case, models=None, **fields):
    """A deck of tests/cases/ngspice with its model lines and any kit cell it names filled in."""
    text = (CASES / case).read_text()
    cells = {name: subckt(name) for name in re.findall(r"\{(\w+_\d+)\}", text)}
    return text.format(models=models or "\n".join(kit.model_cards("tt")), **cells, **fields)


def test_unknown_subckt_fails_with_ngspice_words(session):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        session.load((CASES / "unknown_subckt.sp").read_text())


def test_unknown_model_fails_with_ngspice_words(session):
    with pytest.raises(ngspice.NgspiceError, match="could not find a valid modelname"):
        session.load((CASES / "unknown_model.sp").read_text())


def test_undefined_parameter_is_a_controlled_exit():
    """ngspice 45 in shared mode answers an undefined parameter with its controlled-exit callback (the
    process lives, the library is dead); run apart so that this test process keeps a working ngspice."""
    script = (
        "import sys; from pathlib import Path; from kerrow import ngspice\n"
        "try:\n"
        f"    ngspice.session().load(Path({str(CASES / 'undefined_param.sp')!r}).read_text())\n"
        "except ngspice.NgspiceExit as e:\n"
        "    print(e)\n"
        "else:\n"
        "    print('loaded')\n"
        "try:\n"
        "    ngspice.session()\n"
        "except ngspice.NgspiceExit as e:\n"
        "    print('after:', e)\n"
        "sys.stdout.flush(); import os; os._exit(0)\n")
    out = tools.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert "ngspice exited (status 1)" in out.stdout
    assert "Cannot compute substitute" in out.stdout
    # The dead library is refused from then on, never loaded into (that can crash the process).
    assert "after: ngspice exited earlier in this process" in out.stdout


def test_remcirc_with_no_circuit_is_no_error(session):
    """ngspice warns 'there is no circuit loaded'; a warning is not an error."""
    session.load("* rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.end\n")
    session.remove_circuit()
    session.remove_circuit()


def test_failed_deck_meas_raises(session):
    session.load((CASES / "failed_meas.sp").read_text())
    with pytest.raises(ngspice.NgspiceError, match="measurement failed: t_never"):
        session.run("tran 10p 5n")


def test_failed_interactive_meas_raises(session):
    session.load(kit_deck("rc_step.sp", r_ohm=1000))
    assert session.run("tran 10p 5n")["t_half"] == pytest.approx(1000 * 1e-12 * 0.6931, rel=0.02)
    with pytest.raises(ngspice.NgspiceError, match="measurement failed"):
        session.measure("meas tran t_never when v(b)=5 rise=1")


def test_missing_vector_raises(session):
    session.load(kit_deck("rc_step.sp", r_ohm=1000))
    session.run("tran 10p 5n")
    assert len(session.vector("v(b)")) > 10
    with pytest.raises(ngspice.NgspiceError, match="nosuch_node"):
        session.vector("v(nosuch_node)")


def points_rss_mb(points, destroy=True):
    """Resident size (MB) of this process after point 1, 100 and the last: alter Cl, tran, meas, destroy."""
    s = ngspice.session()
    s.load(kit_deck("inv_1_point.sp"))
    rss = {}
    for point in range(1, points + 1):
        s.alter(f"cl = {(1 + point % 20) * 1e-15}")
        cell_fall = s.run("tran 10p 1n")["cell_fall"]
        fall_transition = s.measure("meas tran fall_transition trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1")
        assert cell_fall > 0 and fall_transition > 0
        if destroy:
            s.destroy()
        if point in (1, 100, points):
            rss[point] = vm_rss_mb()
    s.destroy()
    s.remove_circuit()
    return rss


def vm_rss_mb():
    for line in Path("/proc/self/status").read_text().split("\n"):
        if line.startswith("VmRSS:"):
            return int(line.split()[1]) / 1024
    raise RuntimeError("/proc/self/status has no VmRSS line")


def rss_in_fresh_process(points, destroy):
    """points_rss_mb in a process of its own: one worker's memory, not the test runner's."""
    script = (f"import json, sys; sys.path.insert(0, {str(Path(__file__).parent)!r})\n"
              f"import test_ngspice\nprint(json.dumps(test_ngspice.points_rss_mb({points}, {destroy})))\n")
    out = tools.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr[-2000:]
    return {int(k): v for k, v in json.loads(out.stdout.strip().split("\n")[-1]).items()}


def test_thousand_points_keep_resident_size_flat():
    """1,000 points of alter + tran + meas + destroy all in one process."""
    rss = rss_in_fresh_process(POINTS, destroy=True)
    assert rss[POINTS] - rss[100] < RSS_GROWTH_MB, rss


def test_reduced_include_set_equals_section_lib_line(session):
    """One a21oi_1 delay, to the printed digit, from the reduced model include set and from the
    section's .lib line."""
    delays = {}
    for models in ("\n".join(kit.model_cards("tt")), kit.section_lib_line("tt")):
        session.load(kit_deck("a21oi_1_cell_fall.sp", models=models))
        delays[models] = session.run("tran 1p 2n")["cell_fall"]
        session.destroy()
        session.remove_circuit()
    reduced, whole = delays.values()
    assert 5e-12 < reduced < 500e-12
    assert reduced == whole


def test_sessions_leave_no_folder_in_the_temporary_directory(tmp_path):
    """Four workers, each with its own ngspice and its .spiceinit in its run folder, then this
    process's, whose folder in the temporary directory is gone after ngSpice_Init; every session ran."""
    # a short folder of its own: the forkserver's socket lives in TMPDIR and its path has a length limit
    temp = Path(tempfile.mkdtemp(prefix="kt-"))
    script = (
        "from pathlib import Path\n"
        "from kerrow import jobs, ngspice\n"
        "deck = Path(%r).read_text().format(r_ohm=1000)\n"
        "done, failed = jobs.run([jobs.Job(f'rc{k}', deck, params={'analyses': ['tran 10p 5n']}) for k in range(8)],\n"
        "                        workers=4, run_root=%r)\n"
        "assert len(done) == 8 and not failed, failed\n"
        "print(ngspice.session().version)\n"
    ) % (str(CASES / "rc_step.sp"), str(tmp_path / "run"))
    done = tools.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=ROOT,
                     env={**os.environ, "TMPDIR": str(temp)})
    left = sorted(p.name for p in temp.glob("kerrow-spiceinit-*"))
    shutil.rmtree(temp)
    assert done.returncode == 0 and "ngspice-" in done.stdout, done.stdout + done.stderr
    assert left == []
    assert all((tmp_path / "run" / f"w{k}" / ".spiceinit").exists() for k in range(4))
