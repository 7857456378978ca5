import os
import shlex
import shutil
import signal
import subprocess
import tempfile
import time
from pathlib import Path

# seconds before a run counts as hung, far above the longest run of each tool in the project
WAIT_S = {"yosys": 900, "sta": 900, "ngspice": 900, "signoff": 3600, "git": 120, "patch": 120}
OTHER_WAIT_S = 900
GRACE_S = 5.0
TAIL_LINES = 20

# yosys sends abc `source $TMPDIR/yosys-abc-XXXXXX/abc.script` and waits for its echo. abc reads the
# line through readline, which with no terminal (TERM unset or dumb) assumes 80 columns and redraws
# a longer line, so the echo never comes and both sit idle. abc's prompt and that line fit in 79
# columns while TMPDIR has 35 characters or fewer; /tmp/kerrow-XXXXXXXX has 20.
YOSYS_TMP_ROOT = "/tmp"


class ToolError(RuntimeError):
    """An external tool that is not on PATH, or one that ran past its wait and was ended."""


def run(command, wait_s=None, log=None, check=False, **options):
    """Runs command as subprocess.run does and returns its CompletedProcess, but in a session of its
    own. Past wait_s seconds (the tool's default unless given) the whole session is ended and ToolError
    is raised, naming the tool, the command, its log file if it writes one, and its last lines."""
    tool = Path(command[0]).name
    if not _found(command[0], options.get("cwd"), options.get("env")):
        raise ToolError(f"{tool} is not on PATH")
    if wait_s is None:
        wait_s = WAIT_S.get(tool, OTHER_WAIT_S)
    if options.pop("capture_output", False):
        options.update(stdout=subprocess.PIPE, stderr=subprocess.PIPE)

    # a tool's own children (yosys-abc under yosys) share its process group and end with it
    with subprocess.Popen(command, start_new_session=True, **options) as process:
        try:
            stdout, stderr = process.communicate(timeout=wait_s)
        except subprocess.TimeoutExpired as late:
            _end_group(process)
            raise ToolError(_hung_text(tool, command, wait_s, log, late)) from None
        except BaseException:
            # Ctrl-C reaches only this process now, so the session is ended here
            _end_group(process)
            raise

    done = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    if check:
        done.check_returncode()
    return done


def yosys(args, env=None, **options):
    """One yosys run under run(), with a TMPDIR made for it under /tmp and removed after it. yosys
    caches abc's reading of a Liberty file in $TMPDIR, keyed on the path and trusted while newer
    than the file, so a library rewritten within the same second would be mapped from its old cells."""
    with tempfile.TemporaryDirectory(prefix="kerrow-", dir=YOSYS_TMP_ROOT) as tmp:
        return run(["yosys", *args], env=dict(os.environ if env is None else env, TMPDIR=tmp), **options)


def _found(program, cwd, env):
    program = os.fspath(program)
    if os.sep in program:
        return shutil.which(os.path.join(cwd or "", program))
    return shutil.which(program, path=os.pathsep.join(os.get_exec_path(env)))


def _end_group(process):
    """TERM to the tool's process group, then KILL to whatever is left after GRACE_S. The leader is
    reaped last: while it stays a zombie its pid, the group's id, cannot be given to another process."""
    try:
        os.killpg(process.pid, signal.SIGTERM)
    except ProcessLookupError:
        return
    deadline = time.monotonic() + GRACE_S
    while not _exited(process.pid) and time.monotonic() < deadline:
        time.sleep(0.05)
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def _exited(pid):
    try:
        return os.waitid(os.P_PID, pid, os.WEXITED | os.WNOHANG | os.WNOWAIT) is not None
    except ChildProcessError:
        return True


def _hung_text(tool, command, wait_s, log, late):
    if log and Path(log).is_file():
        lines = Path(log).read_text(errors="replace").splitlines()
    else:
        lines = [line for part in (late.stdout, late.stderr) for line in _text(part).splitlines()]
    tail = lines[-TAIL_LINES:]
    return "\n".join([f"{tool} ran past its wait of {wait_s:g} s and was ended: {shlex.join(map(str, command))}",
                      f"log: {log or 'none written'}",
                      *(["last lines:", *tail] if tail else ["no output"])])


def _text(part):
    if part is None:
        return ""
    return part.decode(errors="replace") if isinstance(part, bytes) else part
