#!/usr/bin/env python3
# Layout DRC with the kit's KLayout deck and Magic

import argparse
import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGICRC = "libs.tech/magic/sky130A.magicrc"
FINISHED = "CHECK FINISHED"

MAGIC_SCRIPT = """\
if {[catch {
    drc off
    gds read %(gds)s
    if {[cellname list exists %(top)s] == 0} { error "cell %(top)s was not read" }
    load %(top)s
    select top cell
    expand
    drc euclidean on
    drc style drc(full)
    puts "STYLE [drc list style]"
    box grow center 10um
    drc check
    drc catchup
    units microns print
    set count 0
    foreach {why boxes} [drc listall why] {
        foreach box $boxes {
            puts "MARK $box $why"
            incr count
        }
    }
    puts "MARKS $count"
} problem]} {
    puts "Error: $problem"
    exit 1
}
puts "%(finished)s"
quit -noprompt
"""


class CheckError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / os.environ.get("PDK", "sky130A")
    if not kit.is_dir():
        raise CheckError(f"no kit at {kit}")
    return kit


def run(command, log, cwd=None):
    """Run a tool, keep its output in log, and return the output."""
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, cwd=cwd)
    except OSError as problem:
        raise CheckError(f"cannot run {command[0]}: {problem.strerror}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise CheckError(f"{command[0]} exited with {result.returncode}; see {log}")
    return result.stdout


def read_report(report):
    """Violations in a KLayout report database: [(rule, count)]."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as problem:
        raise CheckError(f"cannot read the DRC report {report}: {problem}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise CheckError(f"{report} is not a KLayout report database")
    counts = {}
    for item in root.find("items").findall("item"):
        category = item.findtext("category", "").strip("'")
        if not category:
            raise CheckError(f"{report} has an item without a rule")
        counts[category] = counts.get(category, 0) + 1
    return sorted(counts.items())


def klayout_drc(gds, top, folder, kit):
    """The kit's deck with its front-end, back-end and grid rules."""
    report = folder / "klayout_drc.lyrdb"
    report.unlink(missing_ok=True)
    log = folder / "klayout_drc.log"
    command = ["klayout", "-b", "-r", str(kit / DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
               "-rd", f"report={report}", "-rd", "feol=true", "-rd", "beol=true",
               "-rd", "offgrid=true", "-rd", "thr=1"]
    text = run(command, log)
    if not re.search(r"^release \S+", text, re.M):
        raise CheckError(f"the KLayout deck stopped before its end; see {log}")
    return read_report(report)


def flatten(gds, top, output):
    """top flattened into a cell of its own, since Magic finds devices only within one cell."""
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top):
        raise CheckError(f"{gds} has no cell {top}")
    cell = layout.cell(top)
    cell.flatten(True)
    layout.write(str(output))


def read_marks(text, log):
    """Violations in Magic's output: [(reason, count)]."""
    if FINISHED not in text:
        raise CheckError(f"Magic stopped before its end; see {log}")
    if "STYLE drc(full)" not in text:
        raise CheckError(f"Magic did not take its full rules; see {log}")
    total = re.search(r"^MARKS (\d+)$", text, re.M)
    if not total:
        raise CheckError(f"Magic gave no count of its marks; see {log}")
    counts = {}
    marks = re.findall(r"^MARK \S+ \S+ \S+ \S+ (.+)$", text, re.M)
    for why in marks:
        counts[why] = counts.get(why, 0) + 1
    if len(marks) != int(total[1]):
        raise CheckError(f"Magic listed {len(marks)} marks but counted {total[1]}; see {log}")
    return sorted(counts.items())


def magic_drc(gds, top, folder, kit):
    """Magic's full rules on the flattened layout."""
    flat = folder / "magic_drc.gds"
    flatten(gds, top, flat)
    script = folder / "magic_drc.tcl"
    script.write_text(MAGIC_SCRIPT % {"gds": flat.resolve(), "top": top, "finished": FINISHED})
    log = folder / "magic_drc.log"
    text = run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit / MAGICRC), str(script.resolve())],
               log, cwd=folder)
    return read_marks(text, log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DRC of a layout with the kit's KLayout deck and Magic.")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("folder", help="folder for reports and logs")
    arguments = parser.parse_args(argv)
    gds, folder = pathlib.Path(arguments.gds).resolve(), pathlib.Path(arguments.folder).resolve()
    failed = False
    try:
        if not gds.is_file():
            raise CheckError(f"no layout at {arguments.gds}")
        folder.mkdir(parents=True, exist_ok=True)
        kit = kit_root()
        for tool, check in (("klayout", klayout_drc), ("magic", magic_drc)):
            print(f"{arguments.top}: running {tool} DRC", flush=True)
            found = check(gds, arguments.top, folder, kit)
            errors = sum(count for _, count in found)
            for rule, count in found:
                print(f"  {tool}: {count} x {rule}")
            print(f"{arguments.top}: {tool} DRC {'clean' if not errors else f'{errors} errors'}")
            failed = failed or errors > 0
    except CheckError as problem:
        print(f"{arguments.top}: DRC could not run: {problem}", file=sys.stderr)
        return 2
    print(f"{arguments.top}: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
