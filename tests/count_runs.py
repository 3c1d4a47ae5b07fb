# Made-up figures of one count run, shared by the count and sizing tests
from sopwise import count


def count_run(vdd, by_count, timing, rows=16, vcl=1.5, by_stem=None):
    """Return the figures of one count run in which every cell keeps its data.

    by_count gives each count's level in V (None for VDD) and by_stem a
    level for single combinations. Every disturbed node stays at VDD, a
    count draws 100 uA from the rail and a write 200 uA.
    """
    figures = {}
    times = count.settle_times(count.strobe_window(timing))
    for weights in count.WEIGHTS:
        tag = f"w{weights[0]}{weights[1]}"
        for inputs in count.INPUTS:
            stem = count.name(weights, inputs)
            value = (by_stem or {}).get(stem, by_count[count.count_of(inputs, weights)])
            value = vdd if value is None else value
            for end in ("early", "late", "bl_late"):
                figures[f"{stem}_{end}"] = value
            figures[f"{stem}_vcl_early"] = figures[f"{stem}_vcl_late"] = vcl
            if sum(inputs):
                figures.update({f"{stem}_s{index}": value for index in range(len(times))})
                figures[f"{stem}_rail_a"] = 1e-4
            for row in count.COUNT_ROWS:
                figures[f"{stem}_q{row}"] = vdd * weights[row]
                figures[f"{stem}_held{row}"] = vdd
        for index, (kind, step) in enumerate(count.SEQUENCE):
            if kind == "write":
                figures[f"{tag}_write{index}_q"] = vdd * step
                figures[f"{tag}_write{index}_rail_a"] = 2e-4
        for row, want in enumerate(count.stored_after(weights, rows)):
            figures[f"{tag}_end_q{row}"] = vdd * want
    return figures
