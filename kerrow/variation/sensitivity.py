import json
import math
from pathlib import Path

from kerrow import corners, jobs, kit
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay
from kerrow.variation import ci_sample, lvf, montecarlo
from kerrow.characterise.library import header_thresholds, load_view
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader

RUNNER = "kerrow.variation.sensitivity:shift_job"
SLOPE_SHARE = 0.10      # fitted slope against the two shifted runs
# the entry held to a second simulation: inv_1's arc state, in CI's sample, cell_fall at the sigma
# grid's second slew and second load
CELL, TABLE, SLEW_INDEX, LOAD_INDEX = "inv_1", "cell_fall", 1, 1


class SensitivityError(RuntimeError):
    pass


def shift_job(text, params):
    """Runner: the entry's table at the point with one device's delvto at its nominal value and moved
    by -sigma and +sigma."""
    corner = corners.corner(params["corner"])
    th = delay.Thresholds.from_header(params["header"])
    deck = delay.ArcDeck(text, corner, params["arc"], th, supply=None)
    found = {}
    try:
        nominal = montecarlo.read_delvto(deck.session, params["device"])
        vector = montecarlo.delvto_vector(params["device"])
        for name, shift in (("minus", -params["sigma_v"]), ("nominal", 0.0), ("plus", params["sigma_v"])):
            deck.session.alter(f"{vector} = {nominal + shift:.12g}")
            point = deck.point(params["slew_ns"], params["load_pf"], params["guess"])
            found[name] = point[params["table"]]
    finally:
        deck.close()
    return {"delvto_nominal_v": nominal, **found}


def slope_share(fitted, simulated):
    """How far the simulated slope lies from the fitted one, as a share of the fitted."""
    if not (math.isfinite(fitted) and math.isfinite(simulated)) or fitted == 0:
        raise SensitivityError(f"slopes {fitted!r} (fitted) and {simulated!r} (simulated) cannot be compared")
    return abs(simulated - fitted) / abs(fitted)


def library_entries(sigma_file, cell, table):
    """The sigma file's devices of a cell, and its library-run entries of one table on the sigma grid."""
    name = kit.full_name(cell)
    try:
        data = json.loads(Path(sigma_file).read_text())
        devices = data["devices"][name]
        entries = [e for e in data["entries"] if e["cell"] == name and e["table"] == table and e["on_grid"]
                   and e["library"] is not None]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SensitivityError(f"{sigma_file}: no devices or entries of {cell} ({error})") from error
    if not entries:
        raise SensitivityError(f"{sigma_file}: no {table} entry of {cell} in the library run")
    return devices, entries


def main(args):
    """kerrow prove sensitivity: the fitted slope of the device with the largest share at one entry,
    against a nominal deck with that device's delvto moved by -sigma_j and +sigma_j."""
    corner = corners.corner(args.corner)
    header = libheader.read_header(corners.header_liberty(corner))
    view = load_view(CELL, args.discovery)
    arc, state = ci_sample.ci_states(view)[0]
    devices, candidates = library_entries(args.sigma, CELL, TABLE)
    cells, _ = lvf.nominal_cells(args.lib_dir, corner.name)
    cell = cells[view["cell"]]
    group = montecarlo.state_tables(cell, arc, state)
    slews, loads = montecarlo.sigma_grid(header, group["index_1"], group["index_2"])
    slew, load = slews[SLEW_INDEX], loads[LOAD_INDEX]
    entry = next((e for e in candidates if (e["related_pin"], e["pin"], e["when"]) ==
                  (arc["related_pin"], arc["pin"], state["when"] or None)
                  and e["slew_ns"] == slew and e["load_pf"] == load), None)
    if entry is None:
        raise SensitivityError(f"{args.sigma}: no {TABLE} entry of {CELL} {arc['related_pin']}->{arc['pin']} "
                               f"when {state['when']} at {slew} ns, {load} pF")
    shares = entry["library"]["shares"]
    j = max(range(len(shares)), key=lambda k: shares[k])
    device = devices[j]
    fitted = entry["library"]["slopes_ns_per_v"][j]
    subckt = read_subckt(view["file"], view["cell"])
    text = cellchar.arc_deck_text(view, subckt.text, corner.name, header_thresholds(header), arc, state)
    job = jobs.Job("sensitivity", text, runner=RUNNER, params={
        "corner": corner.name, "header": header_thresholds(header), "arc": arc, "device": device,
        "sigma_v": device["sigma_v"], "slew_ns": slew, "load_pf": load, "table": TABLE,
        "guess": montecarlo.nominal_at(group, slew, load)})
    results, failures = jobs.run([job], workers=1, run_root=str(Path(args.run_root).resolve()))
    if failures:
        raise SensitivityError(f"the shifted runs failed: {failures['sensitivity']}")
    found = results["sensitivity"]
    simulated = (found["plus"] - found["minus"]) / (2 * device["sigma_v"])
    share = slope_share(fitted, simulated)
    miss = share > SLOPE_SHARE
    where = (f"{CELL} {arc['related_pin']}->{arc['pin']} when {state['when'] or '(none)'}, {TABLE} at {slew:g} ns, "
             f"{load * 1e3:.4g} fF")
    print(f"prove sensitivity {corner.name}: {where}: device {device['name']} ({device['model']}, "
          f"share {shares[j]:.1%} of the entry's variance, sigma {device['sigma_v'] * 1e3:.2f} mV)")
    print(f"prove sensitivity {corner.name}: fitted slope {fitted * 1e3:.3f} ps/V over seeds 1-100; nominal deck "
          f"with delvto -sigma, 0, +sigma: {found['minus'] * 1e3:.3f}, {found['nominal'] * 1e3:.3f}, "
          f"{found['plus'] * 1e3:.3f} ps, slope {simulated * 1e3:.3f} ps/V; "
          f"{share:.1%} apart (bound {SLOPE_SHARE:.0%}): "
          f"{'MISS' if miss else 'within'}")
    return 1 if miss else 0
