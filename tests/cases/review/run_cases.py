import datetime
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from kerrow import kit, tools  # noqa: E402

HERE = Path(__file__).resolve().parent
DECKS = ("carry_chain.sp", "o2bb2a_2_toggles.sp", "maj3_4_toggles.sp")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)", re.M)
SETUP_SHARE = 0.25     # sizing: nominal setup margin at least 25% of D_long
MARGIN_BUDGET = 0.05   # error budget on the margin (Y3)
HOLD_ERROR = 0.025     # the case's error on D_chain alone


def run_decks():
    """All three decks at once, each as `ngspice -b` in a scratch folder beside a .spiceinit of its own
    (HOME points there too, so no user's settings reach the models), with the tt section's model lines
    from kit.py; returns {deck: {measurement: value in s, A or J}}."""
    scratch = Path(tempfile.mkdtemp(prefix="kerrow-review-"))
    (scratch / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, HOME=str(scratch))
    models = "\n".join(kit.model_cards("tt"))
    for deck in DECKS:
        (scratch / deck).write_text((HERE / deck).read_text().format(models=models))

    def batch(deck):
        return tools.run(["ngspice", "-b", deck], cwd=scratch, env=env, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)

    with ThreadPoolExecutor(len(DECKS)) as pool:
        runs = dict(zip(DECKS, pool.map(batch, DECKS)))
    values = {}
    for deck, done in runs.items():
        if done.returncode != 0:
            raise SystemExit(f"{deck}: ngspice exited {done.returncode}\n{done.stdout[-2000:]}")
        values[deck] = {k: float(v) for k, v in MEAS.findall(done.stdout)}
    shutil.rmtree(scratch)
    return values


def ps(v):
    return v * 1e12


def smallest_chain(chain_ps, d_long_ps):
    """Smallest N whose setup margin D_chain(N) - D_long is at least 25% of D_long."""
    for n in sorted(chain_ps):
        if chain_ps[n] - d_long_ps >= SETUP_SHARE * d_long_ps:
            return n
    return None


def sized_chain(chain_ps, d_long_ps):
    """As smallest_chain, but a chain too short to size the stage ends the run: no figure without it."""
    n = smallest_chain(chain_ps, d_long_ps)
    if n is None or n + 1 not in chain_ps:
        raise SystemExit(f"the deck's chain ({max(chain_ps)} cells) is too short to size N and N + 1 "
                         f"for D_long = {d_long_ps:.2f} ps")
    return n


def case_1_and_2(m):
    taps = sorted(int(k.rsplit("n", 1)[1]) for k in m if k.startswith("d_chain_rise_n"))
    out = {}
    print("Case 1 (stage sizing) and case 2 (data edge): carry_chain.sp")
    for edge, short_edge in (("rise", "fall"), ("fall", "rise")):
        stages = [ps(m[f"cell_{edge}_c{i}"]) for i in range(1, 5)]
        d_long = ps(m[f"d_long_{edge}"])
        d_short = ps(m[f"d_short_{short_edge}"])
        chain = {n: ps(m[f"d_chain_{edge}_n{n}"]) for n in taps}
        n = sized_chain(chain, d_long)
        ms = chain[n] - d_long
        ratio = (chain[n] + d_long) / ms
        t_c = ms + chain[n] - d_short          # makes MH = MS
        out[edge] = dict(stage=stages[1], d_long=d_long, chain=chain, n=n)
        print(f"  carry {edge}: cell_{edge} per stage c1..c4 = "
              + ", ".join(f"{s:.2f}" for s in stages) + " ps;"
              f" chain per stage D_chain({taps[-1]})/{taps[-1]} = {chain[taps[-1]] / taps[-1]:.2f} ps")
        print(f"    D_long = {d_long:.2f} ps; smallest N = {n}: D_chain = {chain[n]:.2f} ps,"
              f" MS = {ms:.2f} ps = {100 * ms / d_long:.3f}% of D_long"
              f" (N = {n + 1}: {100 * (chain[n + 1] - d_long) / d_long:.1f}%)")
        print(f"    (D_chain + D_long) / MS = {ratio:.2f}; 5% budget allows a relative error of"
              f" {100 * MARGIN_BUDGET / ratio:.2f}% on each path"
              f" (N = {n + 1}: {100 * MARGIN_BUDGET * (chain[n + 1] - d_long) / (chain[n + 1] + d_long):.2f}%)")
        print(f"    hold: D_short (xnor2_1, s0 {short_edge}) = {d_short:.2f} ps, T_c = {t_c:.2f} ps"
              f" for MH = MS; 2.5% on D_chain = {HOLD_ERROR * chain[n]:.2f} ps"
              f" = {100 * HOLD_ERROR * chain[n] / ms:.1f}% of MH")
    rise, fall = out["rise"], out["fall"]
    print(f"  case 2: tpLH = {rise['stage']:.2f} ps, tpHL = {fall['stage']:.2f} ps (stage c2),"
          f" tpHL / tpLH = {fall['stage'] / rise['stage']:.3f}")
    for req, data in (("rise", "fall"), ("fall", "rise")):
        n = out[req]["n"]
        ms = out[req]["chain"][n] - out[data]["d_long"]
        needed = smallest_chain(out[req]["chain"], out[data]["d_long"])
        print(f"    request {req} through N = {n} (sized on {req} data), carry {data} through 4:"
              f" MS = {out[req]['chain'][n]:.2f} - {out[data]['d_long']:.2f} = {ms:.2f} ps"
              f" ({100 * ms / out[data]['d_long']:.1f}% of D_long {data});"
              f" N for 25% on this pair: {needed if needed else f'> {taps[-1]}'}")


def energy_fj(m, tag, edge):
    return m[f"energy_{tag}_{edge}"] * 1e15


def case_3(o2, mj):
    print("Case 3 (input toggles that switch no output): o2bb2a_2_toggles.sp, maj3_4_toggles.sp")
    rows = (("o2bb2a_2 A1_N, A2_N=1 B1=B2=0 (X stays 0)", o2, "quiet", 0.0, "x_max_quiet", "x_min_quiet"),
            ("maj3_4 A, B=C=0 (X stays 0)", mj, "bc0", 0.0, "x_max_bc0", "x_min_bc0"),
            ("maj3_4 A, B=C=1 (X stays 1.8 V)", mj, "bc1", 1.8, "x_max_bc1", "x_min_bc1"),
            ("o2bb2a_2 A1_N, A2_N=1 B1=1 B2=0 (X switches)", o2, "switch", None, None, None))
    for label, m, tag, level, hi, lo in rows:
        rise, fall = energy_fj(m, tag, "rise"), energy_fj(m, tag, "fall")
        tail = energy_fj(m, tag, "fall_10n") - fall
        end_na = max(abs(m[f"i_end_{tag}_rise"]), abs(m[f"i_end_{tag}_fall"])) * 1e9
        leak_fj = abs(m[f"i_static_{tag}"]) * 1.8 * 1e-9 * 1e15   # static current over one 1 ns window
        swing = "" if level is None else \
            f"; max |v(X) - {level:.1f}| = {1e3 * max(abs(m[hi] - level), abs(m[lo] - level)):.2f} mV"
        print(f"  {label}: input rise {rise:.2f} fJ, fall {fall:.2f} fJ, cycle {rise + fall:.2f} fJ"
              f" (10 ns fall window adds {tail:.3f} fJ; |i(VPWR)| at window ends <= {end_na:.1f} nA;"
              f" leakage in a window {leak_fj:.1e} fJ){swing}")
    quiet = energy_fj(o2, "quiet", "rise") + energy_fj(o2, "quiet", "fall")
    switch = energy_fj(o2, "switch", "rise") + energy_fj(o2, "switch", "fall")
    print(f"  o2bb2a_2 quiet cycle / switching cycle = {100 * quiet / switch:.1f}%;"
          f" switching cell_fall {ps(o2['cell_fall_switch']):.1f} ps, cell_rise {ps(o2['cell_rise_switch']):.1f} ps")


def run_line():
    git = ["git", "-C", str(HERE.parents[2])]
    head = tools.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    changed = tools.run(git + ["status", "--porcelain", "--", str(HERE)], capture_output=True, text=True)
    commit = f"commit {head.stdout.strip()}" if head.returncode == 0 else "no commit"
    if head.returncode != 0 or changed.stdout.strip():
        commit = f"uncommitted tree ({commit}; tests/cases/review differs from it)"
    return (f"run: python3 tests/cases/review/run_cases.py; {commit};"
            f" {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC; {os.cpu_count()} cores")


def main():
    start = datetime.datetime.now()
    values = run_decks()
    case_1_and_2(values["carry_chain.sp"])
    case_3(values["o2bb2a_2_toggles.sp"], values["maj3_4_toggles.sp"])
    print(run_line() + f"; wall {(datetime.datetime.now() - start).total_seconds():.1f} s")


if __name__ == "__main__":
    main()
