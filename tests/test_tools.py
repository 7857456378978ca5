import subprocess
import time
from pathlib import Path

import pytest

from kerrow import tools

# prints, then ends with status 3 after 1 s
ENDS_IN_1_S = 'sleep 1; printf "a\\nb"; echo said >&2; exit 3'
# a background child holds the output pipe open, as yosys-abc does under yosys
CHILD_HOLDS_PIPE = 'echo started; sleep 30 & echo $$ $! > pids; wait'


def living(pgid):
    """Pids of the processes in group pgid that are not zombies."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            state, _, group = stat.read_text().rsplit(")", 1)[1].split()[:3]
        except (OSError, ValueError):
            continue
        if int(group) == pgid and state != "Z":
            found.append(int(stat.parent.name))
    return found


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def group_ended(folder):
    """True once the shell that wrote folder/pids, its child and every process of its group are gone;
    a KILL is delivered a moment after it is sent, so they are given 2 s."""
    shell, child = (int(pid) for pid in (folder / "pids").read_text().split())
    deadline = time.monotonic() + 2
    while (alive(shell) or alive(child) or living(shell)) and time.monotonic() < deadline:
        time.sleep(0.02)
    return not (alive(shell) or alive(child) or living(shell))


def test_run_ending_just_inside_its_wait_is_unchanged():
    done = tools.run(["sh", "-c", ENDS_IN_1_S], wait_s=3, capture_output=True, text=True)
    assert (done.args, done.returncode, done.stdout, done.stderr) == (["sh", "-c", ENDS_IN_1_S], 3, "a\nb", "said\n")
    done = tools.run(["sh", "-c", ENDS_IN_1_S], wait_s=3, capture_output=True)
    assert (done.stdout, done.stderr) == (b"a\nb", b"said\n")


def test_run_just_past_its_wait_fails_naming_tool_command_and_output():
    with pytest.raises(tools.ToolError) as late:
        tools.run(["sh", "-c", ENDS_IN_1_S], wait_s=0.5, capture_output=True, text=True)
    said = str(late.value)
    assert said.startswith("sh ran past its wait of 0.5 s and was ended: sh -c ")
    assert "sleep 1;" in said and "log: none written" in said and "no output" in said


def test_hung_run_names_its_log_and_last_lines(tmp_path):
    log = tmp_path / "tool.log"
    script = f"echo reading > {log}; echo waiting for abc >> {log}; sleep 30"
    with pytest.raises(tools.ToolError) as late:
        tools.run(["sh", "-c", script], wait_s=1, log=log, capture_output=True, text=True)
    said = str(late.value)
    assert f"log: {log}" in said
    assert said.endswith("last lines:\nreading\nwaiting for abc")


def test_hung_run_without_log_shows_its_output(tmp_path):
    with pytest.raises(tools.ToolError) as late:
        tools.run(["sh", "-c", CHILD_HOLDS_PIPE], wait_s=1, cwd=tmp_path, capture_output=True, text=True)
    assert str(late.value).endswith("last lines:\nstarted")


def test_hung_run_leaves_no_process_of_its_group(tmp_path):
    with pytest.raises(tools.ToolError, match="sh ran past its wait of 1 s"):
        tools.run(["sh", "-c", CHILD_HOLDS_PIPE], wait_s=1, cwd=tmp_path, capture_output=True)
    assert group_ended(tmp_path)


def test_group_that_ignores_term_is_killed(tmp_path, monkeypatch):
    monkeypatch.setattr(tools, "GRACE_S", 0.5)
    with pytest.raises(tools.ToolError):
        tools.run(["sh", "-c", "trap '' TERM; " + CHILD_HOLDS_PIPE], wait_s=1, cwd=tmp_path, capture_output=True)
    assert group_ended(tmp_path)


def test_interrupted_caller_ends_the_group(tmp_path, monkeypatch):
    pids = tmp_path / "pids"

    def interrupted(process, timeout=None):
        deadline = time.monotonic() + 10
        while time.monotonic() < deadline and len(pids.read_text().split() if pids.is_file() else []) < 2:
            time.sleep(0.05)
        raise KeyboardInterrupt

    monkeypatch.setattr(subprocess.Popen, "communicate", interrupted)
    with pytest.raises(KeyboardInterrupt):
        tools.run(["sh", "-c", CHILD_HOLDS_PIPE], wait_s=60, cwd=tmp_path, capture_output=True)
    assert group_ended(tmp_path)


def test_default_wait_is_the_tools_own(monkeypatch):
    assert (tools.WAIT_S["yosys"], tools.WAIT_S["sta"], tools.WAIT_S["ngspice"]) == (900, 900, 900)
    assert tools.WAIT_S["signoff"] == 3600
    monkeypatch.setitem(tools.WAIT_S, "sh", 0.5)
    with pytest.raises(tools.ToolError, match="wait of 0.5 s"):
        tools.run(["sh", "-c", ENDS_IN_1_S], capture_output=True)


def test_nonzero_exit_is_returned_not_raised():
    done = tools.run(["sh", "-c", "echo no >&2; exit 3"], capture_output=True, text=True)
    assert done.returncode == 3 and done.stderr == "no\n"
    with pytest.raises(subprocess.CalledProcessError):
        tools.run(["sh", "-c", "exit 3"], check=True, capture_output=True)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(tools.ToolError, match="nokit is not on PATH"):
        tools.run(["nokit", "-exit"], capture_output=True)
    with pytest.raises(tools.ToolError, match="nokit is not on PATH"):
        tools.run([tmp_path / "nokit"], capture_output=True)
    with pytest.raises(tools.ToolError, match="sh is not on PATH"):
        tools.run(["sh", "-c", "exit 0"], env={"PATH": str(tmp_path)}, capture_output=True)


def test_yosys_runs_with_a_short_tmpdir_of_its_own(monkeypatch):
    seen = []

    def recorded(command, env=None, **options):
        assert Path(env["TMPDIR"]).is_dir()
        seen.append((command, env))

    monkeypatch.setattr(tools, "run", recorded)
    long_tmp = "/tmp/" + "t" * 90
    for _ in range(2):
        tools.yosys(["-p", "help"], env={"TMPDIR": long_tmp, "KERROW_LIB": "a.lib"})
    (first, first_env), (_, second_env) = seen
    assert first == ["yosys", "-p", "help"] and first_env["KERROW_LIB"] == "a.lib"
    for env in (first_env, second_env):
        assert env["TMPDIR"].startswith("/tmp/kerrow-") and len(env["TMPDIR"]) <= 35
        assert not Path(env["TMPDIR"]).exists()
    assert first_env["TMPDIR"] != second_env["TMPDIR"]
