"""kerrow discover | build | montecarlo | sigma | prove | report | study | bench"""
import argparse
import json
import sys

from kerrow import corners, jobs
from kerrow.discovery.proof import CELLS   # the eight cells of D5

SPECIFICATION = "Items such as D6 or M6 are defined in doc/specification.rst."


def cmd_discover(args):
    from kerrow import discovery
    failed = 0
    for cell in args.cells:
        try:
            view = discovery.discover(cell, kit=args.kit, netlist_file=args.netlist, out_dir=args.out)
        except Exception as error:  # every kind of failure is reported by cell, and nothing is written for it
            print(f"discover {cell}: {error}", file=sys.stderr)
            failed += 1
            continue
        if args.quiet:
            print(f"discover {cell}: {len(view['arcs'])} timing groups, functions "
                  + ", ".join(f"{k} = {v}" for k, v in view["functions"].items()))
        else:
            print(json.dumps(view, indent=1))
    return 1 if failed else 0


def cmd_prove(args):
    if args.what == "discovery":
        from kerrow.discovery import proof
        return proof.main(args.cells or list(CELLS), out_dir=args.discovery)
    if args.what == "power":
        from kerrow.characterise import power_proof
        return power_proof.main(args)
    if args.what == "sigma":
        from kerrow.variation import sigma_proof
        corner = args.corner or "tt_025C_1v80"
        args.lib = args.lib or f"build/lib/kerrow__{corner}.lib"
        args.sigma = args.sigma or f"build/lib/sigma.{corner}.json"
        args.out = args.out or f"build/lib/sigma_agreement.{corner}.json"
        return sigma_proof.main(args)
    if args.what == "sensitivity":
        from kerrow.variation import sensitivity
        args.corner = args.corner or "tt_025C_1v80"
        args.sigma = args.sigma or f"build/lib/sigma.{args.corner}.json"
        return sensitivity.main(args)
    print(f"prove {args.what}: not a proof Kerrow has", file=sys.stderr)
    return 2


def cmd_report(args):
    args.out = args.out or f"reports/{args.what}.md"
    if args.what == "pulse":
        from kerrow.report import pulse
        args.study = args.study or "build/study/pulse.json"
        return pulse.main(args)
    if args.what == "stage":
        from kerrow.report import stage
        args.study = args.study or "build/study/stage.json"
        return stage.main(args)
    args.study = args.study or "build/study/supply.ci.json"
    if args.what == "refinement":
        from kerrow.report import refinement
        return refinement.main(args)
    if args.what == "sigma":
        from kerrow.report import sigma
        return sigma.main(args)
    if args.what == "supply":
        from kerrow.report import supply
        return supply.main(args)
    from kerrow.report import accuracy
    return accuracy.main(args)


def cmd_build(args):
    from kerrow.characterise import library
    outcome = library.build(args.corners, args.cells, out_dir=args.out_dir, discovery_dir=args.discovery,
                            workers=args.jobs, run_root=args.run_root, axes_from=args.axes_from,
                            command=" ".join(["kerrow"] + sys.argv[1:]), log=lambda *_: None)
    status = 0
    for corner, (written, failed, refinement) in outcome.items():
        points = sum(len(g["slews"]) * len(g["loads"]) for g in refinement.values())
        print(f"build {corner}: wrote {len(written)} cells; left out {len(failed)}; "
              f"{points} grid points in {len(refinement)} arcs")
        for cell, reason in failed.items():
            print(f"  left out {cell}: {reason}")
        if not written:
            status = 1
    return status


def cmd_montecarlo(args):
    from kerrow.variation import lvf
    args.command = " ".join(["kerrow"] + sys.argv[1:])
    return lvf.montecarlo_main(args)


def cmd_sigma(args):
    from kerrow.variation import lvf
    return lvf.sigma_main(args)


def cmd_study(args):
    args.command = args.run or " ".join(["kerrow"] + sys.argv[1:])
    args.out = args.out or f"build/reports/{args.what}.md"
    if args.what == "pulse":
        from kerrow.studies import pulse
        return pulse.main(args)
    if args.what == "stage":
        from kerrow.studies import stage_run
        return stage_run.main(args)
    from kerrow.studies import supply
    return supply.main(args)


def cmd_bench(args):
    from kerrow import bench
    return bench.main(args)


def check_arguments(args):
    """An unknown corner or a -j below 1 fails here, before any job or ngspice starts."""
    names = list(getattr(args, "corners", None) or [])
    if getattr(args, "corner", None) is not None:
        names.append(args.corner)
    for name in names:
        corners.corner(name)
    if getattr(args, "jobs", None) is not None:
        jobs.check_workers(args.jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kerrow", description=__doc__, epilog=SPECIFICATION)
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("discover", help="find a cell's pins, functions and arcs from its transistors")
    p.add_argument("cells", nargs="+")
    p.add_argument("--kit", default="sky130A")
    p.add_argument("--netlist", help="read the subcircuit from this file instead of the kit's, by the name "
                                     "given or else its full name")
    p.add_argument("--out", default="build/discovery")
    p.add_argument("--quiet", action="store_true", help="one line a cell instead of the JSON view")
    p.set_defaults(func=cmd_discover)

    p = sub.add_parser("prove", help="discovery against the kit's Liberty (D6); power figures against "
                                     "second simulations (M8); sigma against the reference run (M6); one fitted slope against "
                                     "a nominal deck with a device's delvto moved")
    p.add_argument("what", choices=["discovery", "power", "sigma", "sensitivity"])
    p.add_argument("--cells", nargs="+", help="default: the eight cells (discovery), every cell written (power)")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--corner", help="power, sigma, sensitivity: the corner of the Liberty file (needed for "
                                    "power; default tt_025C_1v80 for sigma and sensitivity)")
    p.add_argument("--lib", help="power, sigma: the written Liberty file (default build/lib/kerrow__<corner>.lib)")
    p.add_argument("--sigma", help="sigma, sensitivity: the sigma step's file (default build/lib/sigma.<corner>.json)")
    p.add_argument("--lib-dir", default="build/lib", help="sensitivity: the nominal build (cells.<corner>.json)")
    p.add_argument("--out", help="sigma: where the compared entries go (default "
                                 "build/lib/sigma_agreement.<corner>.json)")
    p.add_argument("--run-root", default="build/run")
    p.add_argument("-j", "--jobs", type=int)
    p.set_defaults(func=cmd_prove)

    p = sub.add_parser("report", help="accuracy per corner from signoff's report (M4, M5, M7); the grid "
                                      "points refinement added; sigma agreement and the estimator's figures; "
                                      "the supply, pulse and stage studies from their files")
    p.add_argument("what", choices=["accuracy", "refinement", "sigma", "supply", "pulse", "stage"])
    p.add_argument("--signoff", default="build/signoff/kerrow", help="signoff's output folder")
    p.add_argument("--lib-dir", default="build/lib", help="refinement: the build's folder")
    p.add_argument("--corners", nargs="+", default=["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
    p.add_argument("--out")
    p.add_argument("--sigma", default="build/lib/sigma.tt_025C_1v80.json", help="sigma: the sigma step's file")
    p.add_argument("--agreement", default="build/lib/sigma_agreement.tt_025C_1v80.json",
                   help="sigma: the file `kerrow prove sigma` wrote")
    p.add_argument("--montecarlo", default="build/lib/montecarlo.tt_025C_1v80.json",
                   help="sigma: the file `kerrow montecarlo` wrote")
    p.add_argument("--devices", default="build/study/devices.ci.json", help="supply: the study's device table")
    p.add_argument("--study", help="supply: the study's reference points and fits (default "
                                    "build/study/supply.ci.json); pulse: the chain study (build/study/pulse.json); "
                                    "stage: the stage study (build/study/stage.json)")
    p.add_argument("--sizing", help="stage: the sizing search's file, whose table the report prints")
    p.add_argument("--run", help="the command that made the run the report reads, named in it")
    p.set_defaults(func=cmd_report)

    p = sub.add_parser("build", help="characterise cells at each corner and write one Liberty a corner")
    p.add_argument("--corners", nargs="+", required=True)
    p.add_argument("--cells", nargs="+", required=True)
    p.add_argument("--out-dir", default="build/lib")
    p.add_argument("--axes-from", help="a folder of written Liberty (lib/) whose axes these cells take "
                                       "instead of refining them")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--run-root", default="build/run")
    p.add_argument("-j", "--jobs", type=int)
    p.set_defaults(func=cmd_build)

    p = sub.add_parser("montecarlo", help="sample decks of the kit's local mismatch at the LVF corner, into "
                                          "the cache (M3)")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--sample", choices=["all", "ci", "committed"], default="all",
                   help="every arc state with its sigma axes refined from the base axes, CI's fixed sample on the "
                        "committed axes, or every arc state on the committed axes, refined where the centre of a "
                        "final cell misses")
    p.add_argument("--committed", default="lib", help="ci and committed: the folder whose tt library gives the "
                                                      "sigma axes")
    p.add_argument("--cells", nargs="+", help="default: every cell of the nominal build")
    p.add_argument("--lib-dir", default="build/lib", help="the nominal build (cells.<corner>.json)")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--cache", default="build/cache")
    p.add_argument("--run-root", default="build/run")
    p.add_argument("-j", "--jobs", type=int)
    p.set_defaults(func=cmd_montecarlo)

    p = sub.add_parser("sigma", help="ocv_sigma tables from the cached samples into the written Liberty (M2); "
                                     "starts no ngspice")
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--lib-dir", default="build/lib")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--cache", default="build/cache")
    p.add_argument("--committed", default="lib", help="samples ci and committed leave out the kinds of sigma "
                                                     "table that the tt library in this folder leaves out")
    p.add_argument("--run-root", default="build/run")
    p.set_defaults(func=cmd_sigma)

    p = sub.add_parser("study", help="supply: Eq. 1 fitted per arc over three supplies at -55, 25 and 125 C, "
                                     "played back against direct runs (Y1, C4); pulse: Eq. 2 against a 20-stage "
                                     "chain of one cell at every locked corner (Y2); stage: the bundled-data stage's "
                                     "paths from the libraries against the transistor-level stage (C5) and its "
                                     "error budget")
    p.add_argument("what", choices=["supply", "pulse", "stage"])
    p.add_argument("--sample", choices=["all", "ci"], default="all", help="supply: every arc, or CI's fixed sample")
    p.add_argument("--lib-dir", default="build/lib", help="the build whose libraries give each arc's state (supply), "
                                                         "the chain's delays (pulse) or the stage's paths (stage)")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--out-dir", default="build/study", help="where supply.<sample>.json, pulse.json or stage.json is "
                                                            "written")
    p.add_argument("--design", default="designs/stage.toml", help="stage: the stage's N, T_c and launch slew")
    p.add_argument("--size", action="store_true", help="stage: search the smallest N and T_c within the budget")
    p.add_argument("--write-design", action="store_true", help="stage: write stage.v and stage.sp beside the design")
    p.add_argument("--sizing", help="stage: the sizing search's file, printed in the report")
    p.add_argument("--out", help="the report (default build/reports/<study>.md)")
    p.add_argument("--run", help="the command that made the run, named in the report")
    p.add_argument("--run-root", default="build/run")
    p.add_argument("-j", "--jobs", type=int)
    p.set_defaults(func=cmd_study)

    p = sub.add_parser("bench", help="CPU seconds by phase, cost and step error of an arc point, per cell")
    p.add_argument("--cells", nargs="+", default=list(CELLS))
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--points", type=int, default=8, help="arc points timed per cell")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--lib-dir", default="build/lib", help="the build whose phases.json is printed")
    p.add_argument("--signoff", action="store_true", help="also time one signoff run")
    p.set_defaults(func=cmd_bench)

    args = parser.parse_args(argv)
    # montecarlo puts the whole command line in args.command, for its run record
    command = " ".join([args.command] + ([args.what] if hasattr(args, "what") else []))
    try:
        check_arguments(args)
        return args.func(args)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        # one line for a failure, exit 1, and nothing written for it
        print(f"kerrow {command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
