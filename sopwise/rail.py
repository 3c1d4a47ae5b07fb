# Clamp rail budget
import math
from dataclasses import dataclass
from pathlib import Path

from sopwise import kit
from sopwise.ngspice import RunError

# Room that VCL must keep above the clamp's saturation edge at the end of an access
SATURATION_ROOM = 0.1
EDGE_TIME = 50e-12

# Accesses that load the rail: the stored Q of each accessed row, and the
# bitline that a write driver holds at 0 V
ACCESSES = {
    "write": {"rows": (1,), "driven_low": "bl"},
    "count1": {"rows": (1, 0), "driven_low": None},
    "count2": {"rows": (1, 1), "driven_low": None},
}

RAIL_DECK = """* sopwise rail current of one access
.param supply={{vdd}}
vdd vdd 0 {{supply}}
vss vss 0 0

* Hold VCL at the tap with an ideal source, a stand-in for the ladder, so the
* current is that of a stiff rail.
vcl vcl 0 {{{tap}*supply}}

* Pulse the accessed word lines
vwl wl 0 pulse(0 {{supply}} {start} {edge} {edge} {flat} 1)
{cells}
{bitlines}
.control
save all {vth_vector}
tran 5p {stop}
meas tran rail_charge integ i(vcl) from={from_time} to={to_time}
let vth_vector = {vth_vector}
meas tran clamp_vth find vth_vector at={to_time}
meas tran bitline_low find v({low}) at={to_time}
let rail_current = -rail_charge / {width}
echo "rail_current = $&rail_current"
.endc
.end
"""


@dataclass(frozen=True)
class Access:
    """Rail current and clamp state of one access at one corner."""
    name: str
    current: float
    clamp_vth: float
    bitline_low: float


def is_number(value):
    """Return whether value is a finite real number."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def periodic_drop(current, thevenin, decoupling, width, cycle):
    """Return the drop of the rail at the end of each access in the periodic steady state.

    The rail takes current for width in every cycle through a tap of
    resistance thevenin decoupled by decoupling.
    """
    tau = thevenin * decoupling
    return current * thevenin * (1 - math.exp(-width / tau)) / (1 - math.exp(-cycle / tau))


def access_deck(access, tap, bitline, width, subckt="sopwise_cell"):
    """Return the deck text of one access of a column.

    bitline is the capacitance in farads that each bitline carries besides the
    accessed cells. A written bitline is held by an ideal source, a stand-in
    for the write driver.
    """
    plan = ACCESSES[access]
    cells = []
    for index, stored in enumerate(plan["rows"]):
        cells.append(f"x{index} bl blb wl vcl vdd vss {subckt}")
        high, low = ("q", "qb") if stored else ("qb", "q")
        cells.append(f".ic v(x{index}.{high})={{supply}} v(x{index}.{low})=0")
    if plan["driven_low"]:
        bitlines = "vbl bl 0 0\nvblb blb 0 {supply}"
        low, clamp = "bl", "xm7"
    else:
        bitlines = (f"cbl bl 0 {bitline:.6g}\ncblb blb 0 {bitline:.6g}\n"
                    ".ic v(bl)={supply} v(blb)={supply}")
        low, clamp = "blb", "xm8"
    start = 100e-12
    from_time = start + EDGE_TIME / 2
    to_time = from_time + width
    model = "m" + kit.model_name(kit.NFET)
    return RAIL_DECK.format(
        tap=f"{tap:g}", start=f"{start:g}", edge=f"{EDGE_TIME:g}", flat=f"{width - EDGE_TIME:g}",
        cells="\n".join(cells), bitlines=bitlines, stop=f"{to_time + 200e-12:g}",
        from_time=f"{from_time:g}", to_time=f"{to_time:g}", width=f"{width:g}",
        vth_vector=f"@m.x0.{clamp}.{model}[vth]", low=low)


def rail_jobs(netlist, corners, folder, tap, bitlines, width):
    """Return the run_deck jobs of every corner and access, corner by corner.

    bitlines is {corner: farads} of one bitline besides the accessed cells.
    """
    jobs = []
    for corner in corners:
        for access in ACCESSES:
            jobs.append({"deck_text": access_deck(access, tap, bitlines[corner.name], width),
                         "folder": Path(folder) / f"rail_{access}_{corner.name}", "corner": corner,
                         "includes": [netlist], "expect": ("rail_current", "clamp_vth", "bitline_low")})
    return jobs


def rail_results(corners, figures):
    """Return {corner: {access: Access}} from the figures of rail_jobs, in their order."""
    figures = list(figures)
    if len(figures) != len(corners) * len(ACCESSES):
        raise RunError(f"{len(figures)} rail runs for {len(corners)} corners of {len(ACCESSES)} accesses")
    found = {}
    runs = iter(figures)
    for corner in corners:
        found[corner.name] = {}
        for access in ACCESSES:
            values = next(runs)

            # refuse a missing or garbled figure
            for name in ("rail_current", "clamp_vth", "bitline_low"):
                if not is_number(values.get(name)):
                    raise RunError(f"the {access} run at {corner.name} gave no number for {name}: "
                                   f"{values.get(name)!r}")

            # refuse a rail that takes no current, which would only widen the room
            if values["rail_current"] <= 0:
                raise RunError(f"the {access} run at {corner.name} drew {values['rail_current']:g} A "
                               "from VCL, not a current out of the rail")
            found[corner.name][access] = Access(access, values["rail_current"], values["clamp_vth"],
                                                values["bitline_low"])
    return found


def budget(corners, currents, tap, rail, width, cycle, columns=(1, 8)):
    """Return the budget rows of every corner, access and column count.

    An array of n columns shares one ladder with n times the decoupling and
    1/n of the resistance of one column.
    """
    rows = []
    for corner in corners:

        # refuse a missing corner or a figure that is not a number
        if corner.name not in currents:
            raise RunError(f"no rail runs at {corner.name}")
        for name, access in currents[corner.name].items():
            if not all(is_number(value) for value in (access.current, access.clamp_vth, access.bitline_low)):
                raise RunError(f"the {name} run at {corner.name} has a figure that is not a number: {access}")

        for name, access in currents[corner.name].items():
            for count in columns:
                drop = periodic_drop(count * access.current, rail.thevenin / count, rail.decoupling * count,
                                     width, cycle)
                rail_end = tap * corner.vdd - drop
                edge = corner.vdd - access.clamp_vth
                room = rail_end - edge
                rows.append({
                    "corner": corner.name, "access": name, "columns": count,
                    "current_ua": round(count * access.current * 1e6, 2),
                    "drop_mv": round(drop * 1e3, 1),
                    "vcl_end_v": round(rail_end, 4),
                    "saturation_edge_v": round(edge, 4),
                    "bitline_end_v": round(access.bitline_low, 4),
                    "room_mv": round(room * 1e3, 1),
                    "meets": bool(room >= SATURATION_ROOM),
                })
    return rows


def budget_table(rows):
    """Return {corner: {access: entry}} with the one-column figures and the eight-column drop.

    The room and its verdict are the worse of the two column counts.
    """
    # refuse a corner without the one-column row of every access
    single = {}
    for row in rows:
        single.setdefault(row["corner"], set())
        if row["columns"] == 1:
            single[row["corner"]].add(row["access"])
    for corner, found in single.items():
        missing = [access for access in ACCESSES if access not in found]
        if missing:
            raise RunError(f"the rail budget at {corner} has no one-column row of {', '.join(missing)}")

    table = {}
    for row in rows:
        entry = table.setdefault(row["corner"], {}).setdefault(row["access"], {})
        if row["columns"] == 1:
            entry.update({key: row[key] for key in ("current_ua", "bitline_end_v", "drop_mv", "vcl_end_v",
                                                    "saturation_edge_v")})
        else:
            entry[f"drop_{row['columns']}_columns_mv"] = row["drop_mv"]
        entry["room_mv"] = min(entry.get("room_mv", row["room_mv"]), row["room_mv"])
        entry["meets"] = entry.get("meets", True) and row["meets"]
    return table


def heaviest(rows, columns=1):
    """Return the row of least room among those of one column count."""
    chosen = [row for row in rows if row["columns"] == columns]
    if not chosen:
        raise ValueError(f"no budget row for {columns} columns")
    return min(chosen, key=lambda row: row["room_mv"])
