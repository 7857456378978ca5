STAGES = 20
# the input width puts Eq. 2's death at this stage, mid-way between stages 10 and 14
DEATH_STAGE = 12
EDGES = ("rise", "fall")
# PW - n |tpLH - tpHL| in floating point leaves about 1e-16 ns where the width is zero
ZERO_WIDTH_NS = 1e-9
# the second simulation: a chain of this many stages, alone, against the 20-stage chain's width
# there. A wrong node, edge or sense moves the width by |tpLH - tpHL|, about 100 ps; the two chains
# differ only in what loads stage 3's output
CHECK_STAGES = 2
CHECK_NS = 0.001


class PulseError(RuntimeError):
    """A chain that cannot be set up or whose run cannot be read."""


# Eq. 2

def difference_ns(tp_lh_ns, tp_hl_ns):
    """|tpLH - tpHL|: how much a pulse's width changes at each stage."""
    return abs(tp_lh_ns - tp_hl_ns)


def narrowing_polarity(tp_lh_ns, tp_hl_ns):
    """The pulse whose leading edge is the slower transition: 'high' where tpLH > tpHL, 'low' where
    tpHL > tpLH. Equal delays narrow no pulse."""
    if tp_lh_ns > tp_hl_ns:
        return "high"
    if tp_hl_ns > tp_lh_ns:
        return "low"
    raise PulseError(f"tpLH = tpHL = {tp_lh_ns} ns: no pulse narrows")


def other_polarity(polarity):
    return {"high": "low", "low": "high"}[polarity]


def eq2_stages(width_ns, tp_lh_ns, tp_hl_ns):
    """PW / |tpLH - tpHL|: Eq. 2 lets the pulse through Nb stages while Nb is below this."""
    return width_ns / difference_ns(tp_lh_ns, tp_hl_ns)


def predicted_widths(width_ns, tp_lh_ns, tp_hl_ns, polarity, stages=STAGES):
    """Width after stages 1..stages: PW - n |tpLH - tpHL| for the narrowing polarity, PW + n |...|
    for the other."""
    sign = -1 if polarity == narrowing_polarity(tp_lh_ns, tp_hl_ns) else 1
    step = difference_ns(tp_lh_ns, tp_hl_ns)
    return [width_ns + sign * n * step for n in range(1, stages + 1)]


def predicted_death(width_ns, tp_lh_ns, tp_hl_ns, polarity, stages=STAGES):
    """The first stage whose predicted width is zero or less, or None when the pulse lives through
    every stage."""
    for n, width in enumerate(predicted_widths(width_ns, tp_lh_ns, tp_hl_ns, polarity, stages), start=1):
        if width <= ZERO_WIDTH_NS:
            return n
    return None


def width_for_death(tp_lh_ns, tp_hl_ns, stage=DEATH_STAGE):
    """The input width that Eq. 2 lets through stage - 1 stages and not through stage."""
    return (stage - 0.5) * difference_ns(tp_lh_ns, tp_hl_ns)
