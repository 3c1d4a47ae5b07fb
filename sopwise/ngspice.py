# Batch ngspice runner
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sopwise import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")
ERROR_WORDS = ("error", "fatal", "aborted", "timestep too small", "singular matrix")
STEP_LIMIT = 2_000_000


class RunError(RuntimeError):
    """A simulation failed; the message names its log."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nominal"


def corner_header(corner):
    """Return deck lines that load the models and set the corner."""
    models = kit.kit_file(kit.CORNERS_FILE)
    return (
        f".lib {models} {corner.process}\n"
        f".temp {corner.temp:g}\n"
        f".param vdd={corner.vdd:g}\n"
        f".options itl1={STEP_LIMIT // 1000} itl2={STEP_LIMIT // 1000} itl4=100\n"
    )


def parse_figures(text):
    """Return {name: value} from "name = value" lines; raise on a garbled value."""
    figures = {}
    for line in text.splitlines():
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


def run_deck(deck_text, folder, corner, includes=(), expect=(), post=None):
    """Run one deck at one corner in folder and return its figures and those of post.

    post is a shell command, run from the current folder with SIGNOFF_DIR set to
    the run folder.
    """
    # Pin ngspice to one thread
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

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
    for line in text.splitlines():
        lower = line.lower()
        if any(word in lower for word in ERROR_WORDS) and not lower.startswith("warning"):
            raise RunError(f"ngspice reported {line.strip()!r}; see {log}")
    figures = parse_figures(text)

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
        figures.update(parse_figures(post_log.read_text(errors="replace")))

    # Require every expected figure
    missing = [name for name in expect if name not in figures]
    if missing:
        raise RunError(f"no figure {', '.join(missing)} was printed; see {log}")
    return figures
