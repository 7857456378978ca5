import pytest

from kerrow import corners, ngspice
from kerrow.characterise import delay
from kerrow.characterise.library import header_thresholds
from kerrow.discovery import discover
from kerrow.discovery.netlist import read_subckt
from kerrow.liberty import header as libheader


@pytest.fixture
def session():
    """This process's ngspice, left empty after the test whatever the test left behind."""
    s = ngspice.session()
    yield s
    for command in ("destroy all", "remcirc"):
        try:
            s.command(command)
        except ngspice.NgspiceError:
            pass


@pytest.fixture
def case_deck(tmp_path):
    """Makes the arc deck of a point case (corner, cell, related_pin, pin, timing_sense, when) from a
    fresh discovery: (corner, view, arc, thresholds, deck text)."""
    def make(case):
        corner = corners.corner(case["corner"])
        view = discover(case["cell"], out_dir=tmp_path)
        arc = next(a for a in view["arcs"] if (a["related_pin"], a["pin"], a["timing_sense"])
                   == (case["related_pin"], case["pin"], case["timing_sense"]))
        state = next(s for s in arc["states"] if s["when"] == case["when"])
        th = delay.Thresholds.from_header(header_thresholds(libheader.read_header(corners.header_liberty(corner))))
        text = delay.arc_deck_text(view, read_subckt(view["file"], view["cell"]).text, corner, arc, state, th)
        return corner, view, arc, th, text
    return make
