# Rail current against a second simulation
import pytest

from sopwise import kit, rail
from sopwise.cellsize import netlist_cell
from sopwise.ngspice import Corner, RunError, run_deck
from sopwise.sizes import read_cell_sizes

TT = Corner("tt", "tt", 1.8, 27)
TAP = 0.9

CLAMP_DECK = """* one clamp at the bias of a write
xclamp vcl vdd 0 0 {nfet} W={w} L={l} nf=1 ad={junction} as={junction} pd={perimeter} ps={perimeter}
+ nrd={squares} nrs={squares} sa=0 sb=0 sd=0
vdd vdd 0 {{vdd}}
vcl vcl 0 {{{tap}*vdd}}
.control
op
let clamp_current = -i(vcl)
echo "clamp_current = $&clamp_current"
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    print("netlisting the cell schematic at the committed sizes")
    return netlist_cell(read_cell_sizes("sizes/column16.yaml"), tmp_path_factory.mktemp("schematic"))


def test_write_current_matches_one_clamp(tmp_path, netlist):
    print("the rail current of a write at tt is the current of one clamp from VCL into 0 V")
    jobs = rail.rail_jobs(netlist, [TT], tmp_path, TAP, {"tt": 25e-15}, 1e-9)
    write = next(job for job in jobs if "write" in str(job["folder"]))
    figures = run_deck(**write)

    # take the same clamp alone, gate at VDD, drain at VCL, source and body at 0 V
    # The junctions and diffusion squares are those of the cell's xschem symbol.
    width, length = read_cell_sizes("sizes/column16.yaml")["clamp"]
    deck = CLAMP_DECK.format(nfet=kit.model_name(kit.NFET), w=width, l=length, tap=TAP,
                             junction=f"{width * 0.29:g}", perimeter=f"{2 * (width + 0.29):g}",
                             squares=f"{0.29 / width:g}")
    alone = run_deck(deck, tmp_path / "clamp", TT, expect=("clamp_current",))["clamp_current"]
    print(f"write {figures['rail_current'] * 1e6:.2f} uA, one clamp {alone * 1e6:.2f} uA")
    assert alone > 0
    assert figures["rail_current"] == pytest.approx(alone, rel=0.03)
    assert figures["bitline_low"] == pytest.approx(0.0, abs=1e-9)


def test_missing_cell_fails(tmp_path):
    print("a rail run on a netlist without the cell must fail")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cell here\n")
    jobs = rail.rail_jobs(empty, [TT], tmp_path, TAP, {"tt": 25e-15}, 1e-9)
    with pytest.raises(RunError):
        run_deck(**jobs[0])


def test_results_need_every_run():
    print("a short list of rail figures must fail")
    with pytest.raises(RunError, match="rail runs"):
        rail.rail_results([TT], [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3}])


@pytest.mark.parametrize("current", [0.0, -1e-4])
def test_rail_that_takes_no_current_fails(current):
    print(f"a rail current of {current} A, as a flipped sign would give, must fail")
    runs = [{"rail_current": 1e-4, "clamp_vth": 0.8, "bitline_low": 0.3} for _ in rail.ACCESSES]
    runs[1]["rail_current"] = current
    with pytest.raises(RunError, match="not a current out of the rail"):
        rail.rail_results([TT], runs)
