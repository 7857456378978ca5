import math
from pathlib import Path

from kerrow import cache, corners, jobs, kit, ngspice
from kerrow.characterise import cell as cellchar
from kerrow.characterise import delay, grid
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader
from kerrow.liberty.table import Table

DECKS = Path(__file__).resolve().parent.parent / "decks"
RUNNER = "kerrow.variation.montecarlo:sample_job"
SAMPLES = 100
# the library's seeds, and the independent reference run's
SEEDS = {"library": range(1, 1 + SAMPLES), "reference": range(1001, 1001 + SAMPLES)}
# an axis value and the header grid's point it stands for may differ in their last printed digit
SNAP_SHARE = 1e-6
# the decks of one seed draw the same delvto, as printed
DRAW_MATCH_SHARE = 1e-6


class MonteCarloError(RuntimeError):
    """A sample plan or a sample deck that cannot be made or read."""


# the sigma grid

def every_other(points):
    """Every other point of an axis, the first and the last kept."""
    chosen = list(points[::2])
    if chosen[-1] != points[-1]:
        chosen.append(points[-1])
    return chosen


def snap(value, axis, what):
    """The axis point that value stands for (within SNAP_SHARE); none raises."""
    near = min(axis, key=lambda a: abs(a - value))
    if abs(near - value) > SNAP_SHARE * abs(value):
        raise MonteCarloError(f"{what} {value:.9g} is not a point of the table's axis")
    return near


def header_grid(header, slews_ns, loads_pf):
    """The header's slew points and the base load points (geometric to the axis's last load, the
    pin's max_capacitance) as they stand on a written table's axes."""
    template = header["delay_template"]
    slews = [snap(s, slews_ns, "slew") for s in libheader.slew_index(header)]
    if len(slews) != template["slew_points"]:
        raise MonteCarloError(f"the header gives {len(slews)} slews, its template {template['slew_points']}")
    loads = [snap(c, loads_pf, "load") for c in libheader.load_index(loads_pf[-1], template["load_points"])]
    return slews, loads


def sigma_grid(header, slews_ns, loads_pf):
    """(slews, loads) of the base sigma tables: every other point of the header's grid."""
    slews, loads = header_grid(header, slews_ns, loads_pf)
    return every_other(slews), every_other(loads)


# the plan: which entries each cell's sample deck measures

def state_tables(cell, arc, state):
    """The nominal tables of one arc state in the writer's dict of a cell: its conditional group, or
    the group without `when` where the state is the arc's only one and has no `when`."""
    for pin in cell["pins"]:
        if pin["name"] != arc["pin"]:
            continue
        for group in pin.get("timing", []):
            if (group["related_pin"], group["timing_sense"], group["when"]) == \
                    (arc["related_pin"], arc["timing_sense"], state["when"] or None):
                return group
    raise MonteCarloError(f"{cell['name']}: no timing group {arc['related_pin']} -> {arc['pin']} "
                          f"when {state['when']} in the nominal library")


def nominal_at(group, slew_ns, load_pf):
    """The nominal delays and slews of a timing group at one of its grid points."""
    try:
        i = group["index_1"].index(slew_ns)
        j = group["index_2"].index(load_pf)
    except ValueError as error:
        raise MonteCarloError(f"{slew_ns:g} ns, {load_pf:g} pF is not a point of the nominal table") from error
    return {name: group[name][i][j] for name in grid.TIMING}


def estimate_at(group, slew_ns, load_pf):
    """A point's nominal delays and slews: its own where it lies on the group's grid, else the
    group's tables interpolated there (a point the reference run measures between NLDM points)."""
    try:
        return nominal_at(group, slew_ns, load_pf)
    except MonteCarloError:
        return {name: Table(group["index_1"], group["index_2"], group[name]).lookup(slew_ns, load_pf)
                for name in grid.TIMING}


def arc_key(arc):
    return (arc["related_pin"], arc["pin"], arc["timing_sense"])


def state_key(arc, state):
    """(related_pin, pin, timing_sense, when) of an arc state, when None for a state without one."""
    return arc_key(arc) + (state["when"] or None,)


def arc_axes(cell, arc, state, header):
    """(base sigma axes, NLDM axes) of an arc, from the nominal table of one of its states."""
    group = state_tables(cell, arc, state)
    return sigma_grid(header, group["index_1"], group["index_2"]), (group["index_1"], group["index_2"])


def state_plan(view, cell, wanted, between=False):
    """One deck's plan: per arc state in wanted ({state key: [(slew, load), ...]}), its side inputs
    and points with their nominal values (the run's window and step come from them). Only with
    between may a point lie off the NLDM grid, where the interpolated tables stand in."""
    nominal = estimate_at if between else nominal_at
    plan = []
    for arc, state in cellchar.arc_states(view):
        points = wanted.get(state_key(arc, state))
        if not points:
            continue
        group = state_tables(cell, arc, state)
        plan.append({"related_pin": arc["related_pin"], "pin": arc["pin"], "timing_sense": arc["timing_sense"],
                     "when": state["when"], "side": state["side"],
                     "points": [[s, c, nominal(group, s, c)] for s, c in points]})
    return plan


def entry_names(plan):
    """(related_pin, pin, timing_sense, when, slew_ns, load_pf) of each measured point, in order."""
    return [(p["related_pin"], p["pin"], p["timing_sense"], p["when"], s, c)
            for p in plan for s, c, _ in p["points"]]


# the deck

def devices(subckt):
    """Name, model, w, l and mult of each transistor: the devices whose drawn shift a sample reads."""
    return [{"name": t.name, "model": t.model, "w_um": t.w_um, "l_um": t.l_um, "nf": t.nf, "mult": t.mult}
            for t in subckt.transistors]


def delvto_vector(device):
    """The ngspice name of a device's drawn threshold shift: the kit's FET subcircuit holds one M
    named after its model."""
    return f"@m.xdut.{device['name'].lower()}.m{device['model'].lower()}[delvto]"


def deck_text(view, subckt_text, corner, seed):
    """mc_sample.sp for one cell and seed."""
    if not corner.mismatch:
        raise MonteCarloError(f"corner {corner.name} has no mismatch section: it carries no ocv_sigma tables")
    vdd = corner.vdd
    inputs = "\n".join(f"V{pin} {pin} 0 PWL(0 0 1n 0 2n 0)" for pin in view["inputs"])
    loads = "\n".join(f"Cload_{pin} {pin} 0 0.001p" for pin in view["outputs"])
    fields = dict(
        title=f"{view['cell']} Monte Carlo sample, seed {seed}, at {corner.name}", cell=view["cell"],
        corner=corner.name, process=corner.mismatch, seed=seed, vdd=vdd,
        first_input=view["inputs"][0].lower(), first_output=view["outputs"][0].lower(),
        models="\n".join(kit.model_cards(corner.mismatch)), temp_c=corner.temp, subckt=subckt_text.strip(),
        supplies=delay.supplies(view, vdd), inputs=inputs, loads=loads, ports=" ".join(view["ports"]),
        saved=" ".join(f"v({pin})" for pin in view["inputs"] + view["outputs"]))
    return (DECKS / "mc_sample.sp").read_text().format(**fields)


# the runner, in a worker

def read_delvto(session, device):
    vector = delvto_vector(device)
    for line in session.command(f"print {vector}"):
        name, _, value = line.partition("=")
        if name.strip().lower() == vector:
            try:
                return float(value)
            except ValueError:
                break
    raise MonteCarloError(f"{device['name']}: no drawn delvto printed for {vector}")


def level_pwl(level):
    return f"[ 0 {level} 1n {level} 2n {level} ]"


def sample_job(text, params):
    """Runner: every entry of one cell's plan in one sample deck, and every device's drawn delvto.

    A point that cannot be measured gets no value ({"error": reason}); a deck that fails to load or
    read fails the job. The result is stored in the cache under params["key"].
    """
    start = cellchar.cpu_s()
    session = ngspice.session()
    if session.version != params["ngspice"]:
        raise MonteCarloError(f"this worker runs {session.version}, the cache key was made for {params['ngspice']}")
    corner = corners.corner(params["corner"])
    th = delay.Thresholds.from_header(params["header"])
    try:
        session.load(text, name=params["title"])
        delvto = [read_delvto(session, d) for d in params["devices"]]
        values = []
        for state in params["plan"]:
            for pin, level in state["side"].items():
                session.alter(f"@v{pin.lower()}[pwl] = {level_pwl(corner.vdd if level else 0)}")
            arc = {k: state[k] for k in ("related_pin", "pin", "timing_sense")}
            deck = delay.ArcDeck(None, corner, arc, th, session=session, supply=None,
                                 source=f"v{arc['related_pin']}", load=f"cload_{arc['pin']}", edge_source="vedge",
                                 title=f"{params['title']}: {arc['related_pin']}->{arc['pin']} when {state['when']}")
            for slew, load, guess in state["points"]:
                try:
                    values.append(deck.point(slew, load, guess))
                except delay.MeasureError as error:
                    values.append({"error": str(error)})
    finally:
        try:
            session.destroy()
            session.remove_circuit()
        except ngspice.NgspiceError:
            pass
    result = {"delvto_v": delvto, "values": values, "ngspice": session.version, "cpu_s": cellchar.cpu_s() - start}
    if params.get("cache_folder"):
        cache.Cache(params["cache_folder"]).put(params["key"], result)
    return result


# jobs, with the cache in front

MEASURING_MODULES = ("ngspice.py", "characterise/delay.py", "characterise/capacitance.py",
                     "characterise/leakage.py", "characterise/power.py", "variation/montecarlo.py")


def measuring_sources():
    """Paths whose text enters every cache key: the deck templates and the measuring modules."""
    root = DECKS.parent
    return sorted(DECKS.glob("*.sp")) + [root / name for name in MEASURING_MODULES]


def same_draw(first_v, second_v):
    return len(first_v) == len(second_v) and all(
        math.isclose(a, b, rel_tol=DRAW_MATCH_SHARE, abs_tol=1e-12) for a, b in zip(first_v, second_v))


class SampleRun:
    """One run's sample decks at one corner: each cell's plans (one deck a plan and seed), each deck's
    cache key, and the cached or measured results, merged over the plans."""

    def __init__(self, corner_name, cells, views, run, plans, version, thresholds, cache_folder="build/cache"):
        if run not in SEEDS:
            raise MonteCarloError(f"run {run!r} is neither of {', '.join(SEEDS)}")
        self.corner = corners.corner(corner_name)
        self.thresholds = thresholds
        self.run, self.version = run, version
        self.cache = cache.Cache(cache_folder)
        self.sources = measuring_sources()
        self.cells = {}
        for name in cells:
            view = views[name]
            subckt = read_subckt(view["file"], view["cell"])
            self.cells[name] = {"view": view, "text": subckt.text, "devices": devices(subckt), "plans": [],
                                "decks": {}}
            for plan in plans.get(name, []):
                self.add(name, plan)

    def add(self, name, plan):
        """Another plan for one cell: a deck a seed, each with its own cache key."""
        c = self.cells[name]
        index = len(c["plans"])
        c["plans"].append(plan)
        for seed in SEEDS[self.run]:
            text = deck_text(c["view"], c["text"], self.corner, seed)
            request = {"plan": plan, "devices": c["devices"], "thresholds": self.thresholds}
            c["decks"][(index, seed)] = (text, cache.key(text, request, self.version, self.sources))

    def names(self, cell):
        """The entries of every plan of a cell, in order."""
        return [entry for plan in self.cells[cell]["plans"] for entry in entry_names(plan)]

    def jobs(self):
        """The decks whose result is not in the cache, as jobs."""
        found = []
        for name, c in self.cells.items():
            for (index, seed), (text, key) in c["decks"].items():
                if self.cache.has(key):
                    continue
                found.append(jobs.Job(
                    name=f"{self.run}/{kit.short_name(name)}/{index}/{seed}", deck=text, runner=RUNNER,
                    params={"corner": self.corner.name, "header": self.thresholds, "plan": c["plans"][index],
                            "devices": c["devices"], "title": f"{kit.short_name(name)} seed {seed}",
                            "ngspice": self.version, "key": key,
                            "cache_folder": str(Path(self.cache.folder).resolve())}))
        return found

    def results(self, cell):
        """{seed: {"delvto_v", "values"}} of one cell over every plan; a seed lacking any plan's deck
        is missing. The decks of one seed must have drawn the same delvto."""
        c = self.cells[cell]
        found = {}
        for seed in SEEDS[self.run]:
            parts = [self.cache.get(c["decks"][(index, seed)][1]) for index in range(len(c["plans"]))]
            if not parts or any(part is None for part in parts):
                continue
            for part in parts[1:]:
                if not same_draw(part["delvto_v"], parts[0]["delvto_v"]):
                    raise MonteCarloError(f"{cell} seed {seed}: two decks of one seed drew different delvto")
            found[seed] = {"delvto_v": parts[0]["delvto_v"], "values": [v for part in parts for v in part["values"]],
                           "cpu_s": sum(part.get("cpu_s", 0.0) for part in parts)}
        return found
