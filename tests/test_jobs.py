import io
import os
import re
import resource
import signal
import threading
import time
from pathlib import Path

import pytest

from kerrow import jobs, kit

CASES = Path(__file__).parent / "cases" / "ngspice"
LONG_TRAN = "tran 5p 20n"   # about 0.5 s on the four-inverter chain
# The self-including deck takes about 1.1 s to overflow the stack; decks beside it that run longer
# (about 1.5 s) are surely in flight at each of its deaths, so charging them would fail them.
OUTLAST_DYING = "tran 5p 60n"


def subckt(cell):
    text = kit.spice_file().read_text()
    found = re.search(rf"^\.subckt {re.escape(kit.full_name(cell))} .*?^\.ends", text, re.S | re.M | re.I)
    assert found, f"{cell} is not in {kit.spice_file()}"
    return found.group(0)


def long_jobs(count, first_load_ff=2, tran=LONG_TRAN):
    """Real kit decks: an inv_1 chain with its own load each, so each result is told apart."""
    text = (CASES / "inv_chain.sp").read_text()
    models = "\n".join(kit.model_cards("tt"))
    return [jobs.Job(f"chain_{first_load_ff + i}ff", text.format(models=models, inv_1=subckt("inv_1"),
                                                                  load_ff=first_load_ff + i),
                     params={"analyses": [tran]})
            for i in range(count)]


def rc_job(name, r_ohm, runner=jobs.GENERIC_RUNNER, **params):
    deck = (CASES / "rc_step.sp").read_text().format(r_ohm=r_ohm)
    return jobs.Job(name, deck, runner, {"analyses": ["tran 10p 5n"], **params})


def case_job(name, case):
    return jobs.Job(name, (CASES / case).read_text(), params={"analyses": ["tran 10p 2n"]})


def dying_job(name="dies", runner="test_jobs:measure_without_core"):
    deck = (CASES / "dies.sp").read_text().format(self_include=CASES / "self_include.sp")
    return jobs.Job(name, deck, runner, {"analyses": ["tran 10p 2n"]})


# runners run in the workers

def measure_without_core(deck, params):
    """The generic runner, in a worker that leaves no core file when ngspice crashes."""
    resource.setrlimit(resource.RLIMIT_CORE, (0, 0))
    return jobs.measure(deck, params)


def dies_first(deck, params):
    """The first params["deaths"] times (counted in a file) the worker loads the self-including deck and
    dies; after that it measures its own deck."""
    counter = Path(params.pop("counter"))
    deaths = int(counter.read_text()) if counter.exists() else 0
    if deaths < params.pop("deaths"):
        counter.write_text(f"{deaths + 1}\n")
        return measure_without_core(dying_job().deck, params)
    return jobs.measure(deck, params)


def with_pid(deck, params):
    return {**jobs.measure(deck, params), "pid": os.getpid()}


# workers that die

def kill_when_running(run_root, victim, killed, polls=3000):
    """Kill (SIGKILL) the worker whose run folder marks `victim` as running; a bounded number of polls."""
    for _ in range(polls):
        for mark in Path(run_root).glob("w*/running"):
            try:
                if mark.read_text().split("\n")[0] == victim:
                    os.kill(int((mark.parent / "pid").read_text()), signal.SIGKILL)
                    killed.append(victim)
                    return
            except (FileNotFoundError, ValueError, ProcessLookupError):
                pass
        time.sleep(0.005)


@pytest.mark.parametrize("workers", [1, 4])
def test_worker_killed_mid_run_fails_no_deck(tmp_path, workers):
    """A worker killed while running a deck; every deck completes, the killed one rerun alone."""
    decks = long_jobs(6)
    victim = decks[2].name
    killed = []
    killer = threading.Thread(target=kill_when_running, args=(tmp_path, victim, killed))
    killer.start()
    results, failures = jobs.run(decks, workers=workers, run_root=tmp_path, stream=io.StringIO())
    killer.join()
    assert killed == [victim]
    assert failures == {}
    assert sorted(results) == sorted(d.name for d in decks)
    assert not list(tmp_path.glob("w*/running"))


def test_deck_that_always_kills_its_worker_fails_alone(tmp_path):
    """At -j 4 a deck whose worker dies every time (ngspice follows a file that includes itself until
    the stack overflows: a real SIGSEGV) beside long decks; only it fails."""
    decks = long_jobs(8, tran=OUTLAST_DYING)
    decks.insert(2, dying_job())
    results, failures = jobs.run(decks, workers=4, run_root=tmp_path, stream=io.StringIO())
    assert sorted(results) == sorted(d.name for d in decks if d.name != "dies")
    assert list(failures) == ["dies"]
    assert failures["dies"].count("killed by signal 11 (SIGSEGV)") == jobs.CHARGED_DEATHS


@pytest.mark.parametrize("deaths", [1, 2, 3])
def test_deck_whose_worker_dies_some_times(tmp_path, deaths):
    """The first death is in the shared pool and is not charged; then runs alone, each death charged.
    Dying once or twice leaves at most one charged death and the deck completes; dying three times
    is CHARGED_DEATHS charged deaths and it fails, by name, with the exit."""
    counter = tmp_path / "deaths"
    decks = long_jobs(3)
    decks.insert(1, rc_job("dies", 1000, "test_jobs:dies_first", counter=str(counter), deaths=deaths))
    results, failures = jobs.run(decks, workers=2, run_root=tmp_path / "run", stream=io.StringIO())
    assert counter.read_text().strip() == str(deaths)
    assert sorted(results) == ["chain_2ff", "chain_3ff", "chain_4ff"] + (["dies"] if deaths < 3 else [])
    if deaths < 3:
        assert failures == {}
        assert results["dies"]["t_half"] == pytest.approx(0.693e-9, rel=0.02)
    else:
        assert failures["dies"].endswith("2 times: killed by signal 11 (SIGSEGV); killed by signal 11 (SIGSEGV)")


def test_garbled_decks_fail_with_ngspice_words_and_others_complete(tmp_path):
    """-j 1, so that the undefined-parameter deck's controlled exit leaves the only worker with a dead
    ngspice: it retires on its next deck (a small one, which a dead ngspice would refuse; a kit deck
    there makes it segfault) and that deck completes in a fresh pool."""
    decks = long_jobs(2)
    decks[1:1] = [case_job("unknown_subckt", "unknown_subckt.sp"), case_job("undefined_param", "undefined_param.sp"),
                  rc_job("rc_after", 1000)]
    results, failures = jobs.run(decks, workers=1, run_root=tmp_path, stream=io.StringIO())
    assert sorted(failures) == ["undefined_param", "unknown_subckt"]
    assert "unknown subckt" in failures["unknown_subckt"]
    assert "Cannot compute substitute" in failures["undefined_param"]
    assert sorted(results) == ["chain_2ff", "chain_3ff", "rc_after"]


def test_ngspice_error_does_not_end_the_worker(tmp_path):
    decks = [rc_job("before", 1000, "test_jobs:with_pid"), case_job("unknown_model", "unknown_model.sp"),
             rc_job("after", 2000, "test_jobs:with_pid")]
    results, failures = jobs.run(decks, workers=1, run_root=tmp_path, stream=io.StringIO())
    assert "could not find a valid modelname" in failures["unknown_model"]
    assert results["before"]["pid"] == results["after"]["pid"]


# limits and progress

@pytest.mark.parametrize("max_pools, settled_by_ngspice", [(3, 3), (2, 2)])
def test_pool_limit(tmp_path, max_pools, settled_by_ngspice):
    """At -j 1 each undefined-parameter deck costs one pool (its worker retires on the next deck):
    three such decks need three pools; with two, the third fails by the pool count."""
    decks = [case_job(f"undefined_{k}", "undefined_param.sp") for k in range(3)]
    results, failures = jobs.run(decks, workers=1, run_root=tmp_path, stream=io.StringIO(), max_pools=max_pools)
    assert results == {}
    by_ngspice = [name for name, reason in failures.items() if "Cannot compute substitute" in reason]
    assert len(by_ngspice) == settled_by_ngspice
    assert len(failures) == 3
    if settled_by_ngspice < 3:
        assert "no result after 2 pools" in failures["undefined_2"]


def test_results_are_keyed_by_name_in_either_order(tmp_path):
    fast, slow = rc_job("r_1k", 1000), rc_job("r_3k", 3000)
    for order in ([fast, slow], [slow, fast]):
        results, failures = jobs.run(order, workers=2, run_root=tmp_path, stream=io.StringIO())
        assert failures == {}
        assert results["r_3k"]["t_half"] > 2.5 * results["r_1k"]["t_half"]


def test_progress_lines_off_a_tty(tmp_path):
    stream = io.StringIO()
    decks = [rc_job(f"r{k}", 1000 + k) for k in range(45)] + [case_job("unknown_model", "unknown_model.sp")]
    jobs.run(decks, workers=4, run_root=tmp_path, stream=stream)
    lines = stream.getvalue().strip().split("\n")
    assert len(lines) <= jobs.PROGRESS_LINES + 1
    assert lines[-1] == "jobs: 45/46 done, 0 cached, 1 failed"


def test_progress_rewrites_in_place_on_a_tty():
    class Tty(io.StringIO):
        def isatty(self):
            return True
    stream = Tty()
    progress = jobs.Progress(3, stream)
    for done in (1, 2, 3):
        progress.update(done, 0)
    progress.update(3, 0, final=True)
    assert stream.getvalue().count("\r") == 4
    assert stream.getvalue().endswith("jobs: 3/3 done, 0 cached, 0 failed\n")


# garbled input

@pytest.mark.parametrize("runner", ["kerrow.jobs", "kerrow.jobs:", ":measure", "kerrow.jobs:no such"])
def test_garbled_runner_name_is_refused(runner):
    with pytest.raises(jobs.JobError, match="not 'module:function'"):
        jobs.Job("a", "* deck\n.end", runner)


def test_unimportable_runner_is_refused_before_any_run(tmp_path):
    with pytest.raises(jobs.JobError, match="nosuch_module"):
        jobs.run([rc_job("a", 1000, "nosuch_module:measure")], workers=1, run_root=tmp_path)


def test_duplicate_names_and_zero_workers_are_refused(tmp_path):
    with pytest.raises(jobs.JobError, match="duplicate job names: a"):
        jobs.run([rc_job("a", 1000), rc_job("a", 2000)], workers=1, run_root=tmp_path)
    with pytest.raises(jobs.JobError, match="at least 1"):
        jobs.run([rc_job("a", 1000)], workers=0, run_root=tmp_path)


def test_generic_runner_without_analyses_fails_the_job(tmp_path):
    job = jobs.Job("no_analyses", rc_job("x", 1000).deck, params={})
    results, failures = jobs.run([job], workers=1, run_root=tmp_path, stream=io.StringIO())
    assert results == {}
    assert "analyses" in failures["no_analyses"]


def test_meas_that_prints_nothing_fails_the_job(tmp_path):
    """A .meas line the analysis never reaches (an op has no tran) gives no value: the job fails."""
    job = jobs.Job("op_only", rc_job("x", 1000).deck, params={"analyses": ["op"]})
    results, failures = jobs.run([job], workers=1, run_root=tmp_path, stream=io.StringIO())
    assert "no value printed for t_half" in failures["op_only"]


def test_generic_runner_vectors_and_repeated_measures(tmp_path):
    decks = [rc_job("with_vector", 1000, vectors=["v(b)"]), rc_job("missing_vector", 1000, vectors=["v(nosuch)"]),
             jobs.Job("twice", rc_job("x", 1000).deck, params={"analyses": ["tran 10p 5n", "tran 10p 5n"]})]
    results, failures = jobs.run(decks, workers=2, run_root=tmp_path, stream=io.StringIO())
    assert len(results["with_vector"]["v(b)"]) > 10
    assert "v(nosuch)" in failures["missing_vector"]
    assert "t_half was measured by an earlier analysis too" in failures["twice"]


def test_a_mark_of_another_worker_is_left_in_place(tmp_path):
    """A worker of an earlier, ended run that finishes its deck in the same folder leaves the mark of
    the worker now running there."""
    job = jobs.Job("mine", "* deck\n.end", "test_jobs:note_and_swap_mark", {"folder": str(tmp_path / "w0")})
    results, failures = jobs.run([job], workers=1, run_root=str(tmp_path))
    assert failures == {} and results["mine"]["marked"] == "mine"


def note_and_swap_mark(deck, params):
    mark = Path(params["folder"]) / "running"
    marked = mark.read_text().split("\n")[0]
    mark.write_text("other\n1\n")
    return {"marked": marked}
