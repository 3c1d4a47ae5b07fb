# Batch ngspice runner
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sopwise import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
FAILED_MEASURE = re.compile(r"^\s*(\S+)\s*=\s*failed\b|\bmeas(ure)?\b.*\bfailed!?", re.IGNORECASE)
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|"
    r"no such command|unable to open|could not find|undefined parameter|"
    r"iteration limit reached|too (few|many) parameters|solution failed|could not be simulated",
    re.IGNORECASE)

# Bound every run by iteration counts, never by seconds: itl1 and itl2 are the
# Newton iterations of an operating point and of each DC sweep point, itl4 those
# of each transient time point, and gmin and source stepping take at most the
# given number of steps before the run fails.
ITERATION_LIMITS = {"itl1": 2000, "itl2": 2000, "itl4": 100, "gminsteps": 10, "srcsteps": 10}

# Start-up lines of every run, the kit's compatibility mode among them
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set numdgt=10") + kit.NGSPICE_INIT


class RunError(RuntimeError):
    """A simulation failed; the message names its log."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nominal"


def model_lines(corner):
    """Return the deck lines that load the kit's models at a corner.

    The lines are those of the corner's section of the kit's library, with
    every include given its full path. A .lib call of the section would make
    ngspice read every section's model files, about 4 s a run, where the
    section's own files take 0.2 s.
    """
    library = kit.kit_file(kit.CORNERS_FILE)
    if corner.passives != "nominal" and corner.passives not in kit.PASSIVE_FILES:
        raise RunError(f"corner {corner.name}: passives {corner.passives!r} is not one of "
                       f"nominal, {', '.join(kit.PASSIVE_FILES)}")
    sections = kit.read_library(library)
    if corner.process not in sections:
        raise RunError(f"corner {corner.name}: {library} has no section {corner.process}")

    # Swap in a passive corner, because the kit's library pairs its passive
    # corners with typical devices only
    swaps = kit.PASSIVE_FILES.get(corner.passives, ())
    lines = []
    swapped = False
    for line in sections[corner.process]:
        for nominal, other in swaps:
            if nominal in line:
                line = line.replace(nominal, other)
                swapped = True
        words = line.split()
        if words and words[0].lower() == ".include":
            lines.append(f".include {library.parent / words[1].strip(chr(34) + chr(39))}")
        elif words and words[0].lower() == ".lib":
            raise RunError(f"corner {corner.name}: section {corner.process} calls another section, "
                           "which the runner cannot write out")
        elif words and words[0].startswith("."):
            lines.append(line)
    if swaps and not swapped:
        raise RunError(f"corner {corner.name}: section {corner.process} names no nominal passive file to swap")
    return lines


def corner_header(corner):
    """Return deck lines that load the models and set the corner."""
    limits = " ".join(f"{name}={value}" for name, value in ITERATION_LIMITS.items())
    lines = model_lines(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".options {limits}"]
    return "\n".join(lines) + "\n"


def parse_figures(text):
    """Return {name: value} from "name = value" lines; raise on a garbled or failed value."""
    figures = {}
    for line in text.splitlines():
        failed = FAILED_MEASURE.search(line)
        if failed:
            raise RunError(f"a measure failed: {line.strip()!r}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise RunError(f"figure {name} has no number: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise RunError(f"figure {name} is not finite: {line.strip()!r}")
        figures[name] = value
    return figures


def error_lines(text):
    """Return the log lines that make a run worthless."""
    return [line.strip() for line in text.splitlines()
            if ERROR_LINE.search(line) and not line.strip().lower().startswith("warning")]


def run_deck(deck_text, folder, corner, includes=(), expect=(), post=None):
    """Run one deck at one corner in folder and return its figures and those of post.

    post is a shell command, run from the current folder with SIGNOFF_DIR set to
    the run folder. A run that prints no figure at all fails.
    """
    # Pin ngspice to one thread
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder.resolve()))

    # Insert the corner header after the title
    lines = deck_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    header = corner_header(corner)
    header += "".join(f".include {Path(path).resolve()}\n" for path in includes)
    (folder / "run.sp").write_text(f"{title}\n{header}{body}\n")

    # Run ngspice
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, check=False)

    # Fail on exit status or error lines
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RunError(f"ngspice exited {result.returncode}; see {log}")
    found = error_lines(text)
    if found:
        raise RunError(f"ngspice reported {found[0]!r}; see {log}")
    try:
        figures = parse_figures(text)
    except RunError as error:
        raise RunError(f"{error}; see {log}") from error

    # Add the figures of the post command
    if post:
        post_environment = dict(environment, SIGNOFF_DIR=str(folder.resolve()),
                                SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}",
                                SIGNOFF_TEMP=f"{corner.temp:g}")
        post_log = folder / "post.log"
        with open(post_log, "w") as handle:
            result = subprocess.run(post, shell=True, stdout=handle, stderr=subprocess.STDOUT,
                                    env=post_environment, check=False)
        if result.returncode != 0:
            raise RunError(f"post script failed with exit {result.returncode}; see {post_log}")
        try:
            figures.update(parse_figures(post_log.read_text(errors="replace")))
        except RunError as error:
            raise RunError(f"{error}; see {post_log}") from error

    # Require a figure, and every expected one
    if not figures:
        raise RunError(f"the run printed no figure; see {log}")
    missing = [name for name in expect if name not in figures]
    if missing:
        raise RunError(f"no figure {', '.join(missing)} was printed; see {log}")
    return figures


def workers():
    """Return the number of runs to start at once, one a core this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run_decks(jobs, count=None):
    """Run several decks at once, each in its own folder; return their figures in job order.

    jobs is a list of keyword dicts for run_deck. Every job runs to its end,
    and the first failure in job order is raised.
    """
    folders = [Path(job["folder"]).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise RunError("two runs were given the same folder")
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run_deck, **job) for job in jobs]
    results = []
    for future in futures:
        error = future.exception()
        if error:
            raise error
        results.append(future.result())
    return results
