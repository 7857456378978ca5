"""kerrow discover | build | prove | bench"""
import argparse
import json
import sys

from kerrow.discovery.proof import CELLS   # the eight cells of D5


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
    from kerrow.discovery import proof
    if args.what != "discovery":
        print(f"prove {args.what}: not a proof Kerrow has", file=sys.stderr)
        return 2
    return proof.main(args.cells, out_dir=args.discovery)


def cmd_build(args):
    from kerrow.characterise import library
    written, failed = library.build_corner(
        args.cells, args.corner, args.out or f"build/lib/kerrow__{args.corner}.lib", discovery_dir=args.discovery,
        workers=args.jobs, run_root=args.run_root, command=" ".join(["kerrow"] + sys.argv[1:]))
    print(f"build {args.corner}: wrote {len(written)} cells; left out {len(failed)}")
    for cell, reason in failed.items():
        print(f"  left out {cell}: {reason}")
    return 0


def cmd_bench(args):
    from kerrow import bench
    return bench.main(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kerrow", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    p = sub.add_parser("discover", help="find a cell's pins, functions and arcs from its transistors")
    p.add_argument("cells", nargs="+")
    p.add_argument("--kit", default="sky130A")
    p.add_argument("--netlist", help="read the subcircuit from this file instead of the kit's")
    p.add_argument("--out", default="build/discovery")
    p.add_argument("--quiet", action="store_true", help="one line a cell instead of the JSON view")
    p.set_defaults(func=cmd_discover)

    p = sub.add_parser("prove", help="compare what discovery found with the kit's Liberty (D6)")
    p.add_argument("what", choices=["discovery"])
    p.add_argument("--cells", nargs="+", default=list(CELLS))
    p.add_argument("--discovery", default="build/discovery")
    p.set_defaults(func=cmd_prove)

    p = sub.add_parser("build", help="characterise cells at one corner and write its Liberty")
    p.add_argument("--corner", required=True)
    p.add_argument("--cells", nargs="+", required=True)
    p.add_argument("--out")
    p.add_argument("--discovery", default="build/discovery")
    p.add_argument("--run-root", default="build/run")
    p.add_argument("-j", "--jobs", type=int)
    p.set_defaults(func=cmd_build)

    p = sub.add_parser("bench", help="deck load time and cost per arc point, per cell")
    p.add_argument("--cells", nargs="+", default=list(CELLS))
    p.add_argument("--corner", default="tt_025C_1v80")
    p.add_argument("--points", type=int, default=8, help="arc points timed per cell")
    p.add_argument("--discovery", default="build/discovery")
    p.set_defaults(func=cmd_bench)

    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        # A failure is said in one line and ends the command non-zero; nothing is written for it.
        print(f"kerrow {args.command}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
