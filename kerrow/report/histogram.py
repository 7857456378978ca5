import math
from bisect import bisect_right

ERROR_EDGES_PCT = (-25, -10, -5, -2, -1, 0, 1, 2, 5, 10, 25)
BAR_WIDTH = 40


class HistogramError(ValueError):
    """An empty class or a value that is not a finite number."""


def bin_counts(values, edges=ERROR_EDGES_PCT):
    """Counts in len(edges) + 1 bins: below edges[0], then [edges[k], edges[k+1]), then edges[-1] and above.

    Bins are closed below, so a value exactly on an edge is counted in the bin that starts there.
    """
    counts = [0] * (len(edges) + 1)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HistogramError(f"{value!r} is not a finite number")
        counts[bisect_right(edges, value)] += 1
    return counts


def bin_labels(edges=ERROR_EDGES_PCT):
    labels = [f"(-inf, {edges[0]:g})"]
    labels += [f"[{low:g}, {high:g})" for low, high in zip(edges, edges[1:])]
    labels.append(f"[{edges[-1]:g}, inf)")
    return labels


def histogram_lines(title, values, edges=ERROR_EDGES_PCT):
    """A text histogram: a title line, then one line a bin with its count and a bar scaled to the fullest bin."""
    values = list(values)
    if not values:
        raise HistogramError(f"{title}: the class is empty")
    counts = bin_counts(values, edges)
    labels = bin_labels(edges)
    label_width = max(len(label) for label in labels)
    count_width = len(str(max(counts)))
    fullest = max(counts)
    lines = [f"{title}, {len(values)} entries"]
    for label, count in zip(labels, counts):
        # a bin that holds anything shows at least one mark
        bar = "#" * max(round(BAR_WIDTH * count / fullest), 1 if count else 0)
        lines.append(f"  {label:>{label_width}}  {count:>{count_width}}  {bar}".rstrip())
    return lines
