#!/usr/bin/env python3
# Plot of the count study's search: disturb room at sf against write margin at fs
#
# Reads the short records of the points that `python3 -m sopwise.count_study`
# judged (sopwise.count_study.summary), one JSON record a line, and writes an
# SVG scatter plot of those whose disturb level is the lower of the run's and
# the hand balance's. Each point sits at its
# nominal disturb room (the two-row count 1 level at sf less the disturb
# trip, the lower of the two phases of the supply square) and its write
# margin at fs (the DC write trip less the level the write driver holds).
# A filled mark met the sizing's nominal checks; an open one missed one.
# The shaded corner is where both of the study's own bounds on these two
# figures hold. Usage: count_levels_plot.py RECORDS.jsonl OUT.svg ROOM_MV
import json
import sys
from pathlib import Path

WIDTH, HEIGHT = 560, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 20, 30, 50
WRITE_ROOM_MV = 50.0


def scale(value, low, high, start, end):
    return start + (value - low) / (high - low) * (end - start)


def points(path):
    """Return (name, room, write margin, met) of every record that reached the disturb runs."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        record = json.loads(line)
        # only points whose disturb level is the lower of the run and the hand balance
        if "disturb_sf" not in record or any("held_level_mv" not in entry
                                             for entry in record["disturb_sf"].values()):
            continue
        room = min(entry["room_mv"] for entry in record["disturb_sf"].values())
        label = f"{record['batch']} {record['name']}" if "batch" in record else record["name"]
        found.append((label, room, record["write_fs"]["margin_mv"], not record["misses"]))
    if not found:
        raise SystemExit(f"{path} holds no point with a disturb run")
    return found


def plot(found, room_needed):
    xs = [room for _, room, _, _ in found] + [0.0, room_needed]
    ys = [margin for _, _, margin, _ in found] + [0.0, WRITE_ROOM_MV]
    x0, x1 = min(xs) - 20, max(xs) + 20
    y0, y1 = min(ys) - 20, max(ys) + 20

    def sx(value):
        return scale(value, x0, x1, LEFT, WIDTH - RIGHT)

    def sy(value):
        return scale(value, y0, y1, HEIGHT - BOTTOM, TOP)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="11">',
             f'<rect x="{sx(room_needed):.1f}" y="{sy(y1):.1f}" width="{sx(x1) - sx(room_needed):.1f}" '
             f'height="{sy(WRITE_ROOM_MV) - sy(y1):.1f}" fill="#dfe"/>',
             f'<line x1="{LEFT}" y1="{sy(0):.1f}" x2="{WIDTH - RIGHT}" y2="{sy(0):.1f}" stroke="#999"/>',
             f'<line x1="{sx(0):.1f}" y1="{TOP}" x2="{sx(0):.1f}" y2="{HEIGHT - BOTTOM}" stroke="#999"/>',
             f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" '
             'fill="none" stroke="#000"/>']
    for value in range(int(x0 // 50 + 1) * 50, int(x1) + 1, 50):
        parts.append(f'<text x="{sx(value):.1f}" y="{HEIGHT - BOTTOM + 15}" text-anchor="middle">{value}</text>')
    for value in range(int(y0 // 50 + 1) * 50, int(y1) + 1, 50):
        parts.append(f'<text x="{LEFT - 5}" y="{sy(value) + 4:.1f}" text-anchor="end">{value}</text>')
    for name, room, margin, met in found:
        fill = "#247" if met else "none"
        parts.append(f'<circle cx="{sx(room):.1f}" cy="{sy(margin):.1f}" r="4" fill="{fill}" stroke="#247"/>')
        parts.append(f'<text x="{sx(room) + 6:.1f}" y="{sy(margin) - 4:.1f}" font-size="9">{name}</text>')
    parts.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - 12}" text-anchor="middle">'
                 'disturb room at sf, nominal, worse phase (mV)</text>')
    parts.append(f'<text x="16" y="{(TOP + HEIGHT - BOTTOM) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {(TOP + HEIGHT - BOTTOM) / 2})">write margin at fs, nominal (mV)</text>')
    parts.append('</svg>')
    return "\n".join(parts) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: count_levels_plot.py RECORDS.jsonl OUT.svg ROOM_MV", file=sys.stderr)
        return 2
    Path(argv[2]).write_text(plot(points(argv[1]), float(argv[3])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
