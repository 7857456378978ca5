import importlib
import math
import multiprocessing
import os
import signal
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

from kerrow import ngspice

# a deck fails on its second death in a pool of its own, where no other deck can have caused it
CHARGED_DEATHS = 2
# a worker whose ngspice made a controlled exit leaves with this code when handed its next deck:
# the library cannot be reset in that process, so any further deck there would fail.
RETIRED_EXIT = 3
# lines of the non-tty progress display, at most, a run
PROGRESS_LINES = 20
# forkserver: a worker is forked from a clean server, so it never inherits an ngspice that the
# parent may hold (a dead one stays dead through ngSpice_Init).
START_METHOD = "forkserver"
GENERIC_RUNNER = "kerrow.jobs:measure"


class JobError(ValueError):
    """A job list that cannot be run: a duplicate name, a garbled or unimportable runner."""


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    runner: str = GENERIC_RUNNER   # "module:function", called in the worker as function(deck, params)
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.strip():
            raise JobError(f"job name {self.name!r} is not a name")
        if not isinstance(self.deck, str) or not self.deck.strip():
            raise JobError(f"job {self.name}: the deck is empty")
        module, _, function = self.runner.partition(":")
        if not module or not function.isidentifier():
            raise JobError(f"job {self.name}: runner {self.runner!r} is not 'module:function'")


def resolve(runner):
    """The function named by 'module:function'."""
    module, _, function = runner.partition(":")
    try:
        found = getattr(importlib.import_module(module), function)
    except (ImportError, AttributeError) as e:
        raise JobError(f"runner {runner}: {e}") from e
    if not callable(found):
        raise JobError(f"runner {runner} is not a function")
    return found


# the generic runner

def measure(deck, params):
    """Load the deck, run params["analyses"] in order, return every .meas value by its name.

    params["vectors"] (optional) names vectors of the last plot to return as lists. Every .meas
    line of the deck must print a value; a name printed by two analyses is refused (ambiguous).
    Afterwards `destroy all` and `remcirc` leave the worker's ngspice as it was before the deck.
    """
    analyses = params.get("analyses")
    if not analyses or isinstance(analyses, str):
        raise JobError("params['analyses'] must be a list of ngspice analysis commands")
    session = ngspice.session()
    try:
        session.load(deck)
        values = {}
        for analysis in analyses:
            for name, value in session.run(analysis).items():
                if name in values:
                    raise ngspice.NgspiceError(f"{analysis}: {name} was measured by an earlier analysis too")
                values[name] = value
        missing = sorted(set(meas_names(deck)) - set(values))
        if missing:
            raise ngspice.NgspiceError(f"no value printed for {', '.join(missing)}")
        for vector in params.get("vectors", ()):
            values[vector] = session.vector(vector).tolist()
    except BaseException:
        _clean(session, quiet=True)
        raise
    _clean(session, quiet=False)
    return values


def meas_names(deck):
    """Lower-case names of the deck's .meas lines."""
    names = []
    for line in deck.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0].lower() in (".meas", ".measure"):
            names.append(words[2].lower())
    return names


def _clean(session, quiet):
    # plots cost up to 300 kB a transient and remcirc does not free them
    try:
        session.destroy()
        session.remove_circuit()
    except ngspice.NgspiceError:
        if not quiet:
            raise


# the worker

_WORKER = {"folder": None, "ngspice_dead": False}


def _start_worker(run_root, indices):
    """Pool initializer: take an index, move into that worker's run folder."""
    k = indices.get()
    folder = Path(run_root).resolve() / f"w{k}"
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    (folder / "pid").write_text(f"{os.getpid()}\n")
    _WORKER.update(folder=folder, ngspice_dead=False)
    ngspice.use_init_dir(folder)


def _work(job):
    """Run one job in this worker; returns ("done", data) or ("failed", reason)."""
    if _WORKER["ngspice_dead"]:
        os._exit(RETIRED_EXIT)
    # ngspice's fatal paths end the process, which breaks the pool and fails every queued job with it;
    # this mark tells the parent which deck was in flight
    mark = _WORKER["folder"] / "running"
    mark.write_text(f"{job.name}\n{os.getpid()}\n")
    try:
        data = resolve(job.runner)(job.deck, dict(job.params))
        if not isinstance(data, dict):
            return "failed", f"runner {job.runner} returned {type(data).__name__}, not a dict"
        return "done", data
    except ngspice.NgspiceError as e:
        # after a controlled exit the library is dead in this process, so the worker retires
        if isinstance(e, ngspice.NgspiceExit):
            _WORKER["ngspice_dead"] = True
        return "failed", f"ngspice: {e}"
    except (Exception, SystemExit) as e:
        return "failed", f"{type(e).__name__}: {e}"
    finally:
        # a worker of an earlier run that was ended may still finish a deck in this folder: only the
        # mark this worker wrote is removed
        if mark.exists() and mark.read_text().split("\n")[1:2] == [str(os.getpid())]:
            mark.unlink()


# worker pools

class _Pool:
    """A ProcessPoolExecutor whose workers take folder indices from a queue; keeps its processes."""

    def __init__(self, indices, run_root):
        context = multiprocessing.get_context(START_METHOD)
        if START_METHOD == "forkserver":
            context.set_forkserver_preload(["kerrow.jobs"])
        self.indices = list(indices)
        self.run_root = Path(run_root)
        self.processes = []
        queue = context.SimpleQueue()
        for k in self.indices:
            queue.put(k)
        self.executor = ProcessPoolExecutor(
            max_workers=len(self.indices), mp_context=_Tracked(context, self.processes),
            initializer=_start_worker, initargs=(str(self.run_root), queue))

    def submit(self, job):
        return self.executor.submit(_work, job)

    def close(self):
        """Shut down (a broken pool's workers are already ended) and return the decks marked running."""
        self.executor.shutdown(wait=True)
        for process in self.processes:
            process.join()
        return take_marks(self.run_root, self.indices)

    def exit_codes(self):
        return [p.exitcode for p in self.processes]


class _Tracked:
    """The multiprocessing context, but every worker process it makes is kept, for its exit code."""

    def __init__(self, context, processes):
        self._context = context
        self._processes = processes

    def Process(self, *args, **kwargs):
        process = self._context.Process(*args, **kwargs)
        self._processes.append(process)
        return process

    def __getattr__(self, name):
        return getattr(self._context, name)


def take_marks(run_root, indices):
    """Names of the decks marked running in these workers' folders; the marks are removed."""
    names = []
    for k in indices:
        mark = Path(run_root) / f"w{k}" / "running"
        if mark.exists():
            names.append(mark.read_text().split("\n")[0].strip())
            mark.unlink()
    return names


def describe_exit(code):
    if code is None:
        return "no exit status"
    if code < 0:
        try:
            return f"killed by signal {-code} ({signal.Signals(-code).name})"
        except ValueError:
            return f"killed by signal {-code}"
    return f"exit code {code}"


# progress line

class Progress:
    """'jobs: 12/40 done, 3 cached, 1 failed' on stderr: rewritten in place on a tty, else at most
    PROGRESS_LINES lines a run. total counts the cached decks, which never reach the pool."""

    def __init__(self, total, stream=None, cached=0):
        self.total = total
        self.cached = cached
        self.stream = stream or sys.stderr
        self.tty = hasattr(self.stream, "isatty") and self.stream.isatty()
        self.every = max(1, math.ceil(total / PROGRESS_LINES))
        self.printed_at = 0
        self.lines = 0

    def line(self, done, failed):
        return f"jobs: {done + self.cached}/{self.total} done, {self.cached} cached, {failed} failed"

    def update(self, done, failed, final=False):
        settled = done + failed
        if self.tty:
            self.stream.write("\r" + self.line(done, failed) + ("\n" if final else ""))
        elif settled // self.every > self.printed_at // self.every or (final and settled != self.printed_at):
            self.stream.write(self.line(done, failed) + "\n")
            self.printed_at = settled
            self.lines += 1
        self.stream.flush()


# the run

class _Run:
    def __init__(self, jobs, workers, run_root, stream, max_pools, cached=0):
        self.jobs = {job.name: job for job in jobs}
        self.workers = workers
        self.run_root = Path(run_root).resolve()   # the workers' cwd is the forkserver's, not ours
        self.results = {}
        self.failures = {}
        self.deaths = {}          # name -> exit codes of charged deaths
        self.pools = 0
        self.max_pools = max_pools
        self.progress = Progress(len(jobs) + cached, stream, cached)

    def settle(self, name, outcome):
        kind, value = outcome
        if kind == "done":
            self.results[name] = value
        else:
            self.failures[name] = value
        self.progress.update(len(self.results), len(self.failures))

    def open(self):
        return [name for name in self.jobs if name not in self.results and name not in self.failures]

    def shared_round(self, names):
        """All the given decks in one pool; returns the decks marked running if the pool broke."""
        self.pools += 1
        pool = _Pool(range(min(self.workers, len(names))), self.run_root)
        futures = {pool.submit(self.jobs[name]): name for name in names}
        broken = False
        for future in as_completed(futures):
            try:
                self.settle(futures[future], future.result())
            except BrokenProcessPool:
                broken = True
            except Exception as e:          # the result could not come back (e.g. unpicklable data)
                self.settle(futures[future], ("failed", f"{type(e).__name__}: {e}"))
        marked = pool.close()
        return [name for name in marked if name in names] if broken else []

    def alone_round(self, names):
        """Each deck in a one-worker pool of its own, up to `workers` at once; returns those to rerun."""
        again = []
        for start in range(0, len(names), self.workers):
            batch = [(name, _Pool([k], self.run_root)) for k, name in enumerate(names[start:start + self.workers])]
            futures = [(name, pool, pool.submit(self.jobs[name])) for name, pool in batch]
            for name, pool, future in futures:
                try:
                    outcome = future.result()
                except BrokenProcessPool:
                    pool.close()
                    if self.charge(name, pool.exit_codes()[0]):
                        again.append(name)
                    continue
                except Exception as e:
                    outcome = ("failed", f"{type(e).__name__}: {e}")
                pool.close()
                self.settle(name, outcome)
        return again

    def charge(self, name, code):
        """Charge a death alone to the deck; True while it has deaths left."""
        codes = self.deaths.setdefault(name, [])
        codes.append(code)
        if len(codes) < CHARGED_DEATHS:
            return True
        self.settle(name, ("failed", f"worker died running this deck alone, {len(codes)} times: "
                                     + "; ".join(describe_exit(c) for c in codes)))
        return False

    def go(self):
        suspects = []
        while True:
            if suspects:
                suspects = self.alone_round(suspects)
                continue
            waiting = self.open()
            if not waiting:
                break
            if self.pools >= self.max_pools:
                for name in waiting:
                    self.settle(name, ("failed", f"no result after {self.pools} pools "
                                                 f"(limit: {self.max_pools}, the number of decks + 1)"))
                break
            suspects = self.shared_round(waiting)
        self.progress.update(len(self.results), len(self.failures), final=True)
        return self.results, self.failures


def run(jobs, workers=None, run_root="build/run", stream=None, max_pools=None, cached=0):
    """Run every job; returns (results: name -> data, failures: name -> reason).

    workers is -j (default: os.cpu_count()). max_pools bounds the shared pools started (default: the
    number of decks + 1; each rebuild after a death settles or isolates at least one deck). cached
    counts decks whose results the caller took from the cache, for the progress line only.
    Workers are forked from a forkserver and see the environment (PDK_ROOT, KERROW_LIBNGSPICE) of
    this process when its first pool started, so set those before the first run.
    """
    jobs = list(jobs)
    names = [job.name for job in jobs]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise JobError(f"duplicate job names: {', '.join(duplicates)}")
    for runner in {job.runner for job in jobs}:
        resolve(runner)
    workers = check_workers(os.cpu_count() if workers is None else workers)
    max_pools = len(jobs) + 1 if max_pools is None else max_pools
    Path(run_root).mkdir(parents=True, exist_ok=True)
    take_marks(run_root, _worker_indices(run_root))   # marks left by an earlier run that was ended
    return _Run(jobs, workers, run_root, stream, max_pools, cached).go()


def check_workers(workers):
    """workers (-j) itself, if it is a count of at least 1; else JobError."""
    if not isinstance(workers, int) or workers < 1:
        raise JobError(f"workers must be a count of at least 1, not {workers!r}")
    return workers


def _worker_indices(run_root):
    return [int(p.name[1:]) for p in Path(run_root).glob("w*") if p.is_dir() and p.name[1:].isdigit()]
