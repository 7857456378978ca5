import os
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from kerrow import tools

ROOT = Path(__file__).resolve().parents[1]


class RunError(RuntimeError):
    """A run that cannot be named: no command, no commit or no core count."""


@dataclass(frozen=True)
class Run:
    command: str
    commit: str
    date: str
    cores: int
    usable_cores: int

    def cores_text(self):
        if self.usable_cores == self.cores:
            return f"{self.cores} cores"
        return f"{self.cores} cores ({self.usable_cores} usable)"

    def sentence(self):
        return f"`{self.command}` at commit {self.commit}, {self.date}, {self.cores_text()}"


def commit_id(root=ROOT):
    """Short HEAD, with +changes when tracked files differ from it."""
    done = _git(root, "rev-parse", "--short=12", "HEAD")
    if done.returncode != 0 or not done.stdout.strip():
        raise RunError(f"{root}: git rev-parse gives no commit: {done.stderr.strip()}")
    status = _git(root, "status", "--porcelain", "--untracked-files=no")
    if status.returncode != 0:
        raise RunError(f"{root}: git status failed: {status.stderr.strip()}")
    return done.stdout.strip() + ("+changes" if status.stdout.strip() else "")


def _git(root, *args):
    try:
        return tools.run(["git", *args], cwd=root, capture_output=True, text=True)
    except tools.ToolError as error:
        raise RunError(f"{root}: no commit: {error}") from error


def utc_date():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def core_counts():
    # taskset narrows what a run may use (the 2-core CI case), so both counts are named
    cores = os.cpu_count()
    if not cores:
        raise RunError("the machine's core count is unknown")
    return cores, len(os.sched_getaffinity(0))


def this_run(command, root=ROOT):
    if not isinstance(command, str) or not command.strip():
        raise RunError(f"no command names the run: {command!r}")
    cores, usable = core_counts()
    return Run(command=command.strip(), commit=commit_id(root), date=utc_date(), cores=cores, usable_cores=usable)
