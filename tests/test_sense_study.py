# Sense offset study tests
from pathlib import Path

import pytest

from sopwise import sense_study
from sopwise.ngspice import Corner, run_deck
from sopwise.spec import read_spec

TT = Corner("tt", "tt", 1.8, 27)

VALUES = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_are_read(tmp_path):
    print("the three offset rows of one corner are read from signoff's values file")
    path = write(tmp_path, VALUES + "sense_offset_sys,sf,-1.22,mV,schematic\n"
                 "sense_offset,sf,7.96,mV,schematic\nsense_offset_mean,sf,-2.34,mV,schematic\n")
    assert sense_study.read_values(path) == {"sense_offset_sys": -1.22, "sense_offset": 7.96,
                                             "sense_offset_mean": -2.34}


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    (VALUES + "sense_offset_sys,sf,-1.22,mV,schematic\n", "no value of sense_offset, sense_offset_mean"),
    (VALUES + "sense_offset_sys,sf,minus one,mV,schematic\n", "unreadable line"),
])
def test_missing_or_garbled_values_fail(tmp_path, text, message):
    print(f"a missing or garbled values file fails: {message}")
    path = tmp_path / "values.csv" if text is None else write(tmp_path, text)
    with pytest.raises(sense_study.StudyError, match=message):
        sense_study.read_values(path)


def test_read_deck_places_every_row():
    print("the read deck places one cell a row, with only row 0 on its word line and storing 1")
    spec = read_spec(Path("specs/column16.yaml"))
    deck = sense_study.read_deck(spec, 33.16)
    cells = [line for line in deck.splitlines() if line.startswith("xrow")]
    assert len(cells) == 16
    assert [line.split()[3] for line in cells].count("wl0") == 1
    assert "v(xrow0.q)={supply} v(xrow0.qb)=0" in deck and "v(xrow15.q)=0" in deck
    assert "cwire_bl bl 0 33.160f" in deck and "cwire_blb blb 0 33.160f" in deck
    assert "xwrite bl blb vss vss vdd vss sopwise_write" in deck
    assert "meas tran bl_at_sae find v(bl) at=1.8n" in deck


def test_crossings_without_a_netlist_fail(tmp_path, capsys):
    print("the crossing runs refuse a missing netlist")
    status = sense_study.main(["--crossings", "--netlist", str(tmp_path / "absent.spice"), "--work", str(tmp_path)])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err


def test_common_mode_of_a_wrong_read_fails(tmp_path, monkeypatch, capsys):
    print("a read of the stored 1 that leaves DOUT low gives no common mode")
    monkeypatch.setattr(sense_study, "netlist_block", lambda name, sizes, folder: Path(folder) / f"{name}.spice")
    figures = {"bl_at_sae": 1.77, "blb_at_sae": 0.40, "common_mode_of_vdd": 0.604, "dout_end": 1.8}
    low = dict(figures, dout_end=0.1)
    monkeypatch.setattr(sense_study, "run_decks",
                        lambda jobs, count=None: [dict(low if job["corner"].name == "sf" else figures)
                                                  for job in jobs])
    status = sense_study.main(["--common-mode", "--work", str(tmp_path)])
    assert status == 1
    assert "gave DOUT low at sf" in capsys.readouterr().err


# Common mode of the read

SS = Corner("ss", "ss", 1.62, 125)

# Stand-ins for the blocks of the read deck: the precharge drives BL and BLB
# along straight lines through the given levels at the rise of SAE, so that a
# read at any other time gives other levels, and the sense amplifier's DOUT
# follows VDD.
STUBS = """* stand-ins for the blocks of the read deck
.subckt sopwise_cell BL BLB WL VCL VDD VSS
rq q VSS 1e6
rqb qb VSS 1e6
.ends
.subckt sopwise_precharge BL BLB PRE_B VDD VSS
vbl BL VSS pwl(0 1.62 {sae}n {bl} {stop}n {bl_stop})
vblb BLB VSS pwl(0 1.62 {sae}n {blb} {stop}n {blb_stop})
.ends
.subckt sopwise_write BL BLB DIN WE VDD VSS
rwe WE VSS 1e6
.ends
.subckt sopwise_sense BL BLB SAE DOUT VDD VSS
edout DOUT VSS VDD VSS 1
.ends
"""


def stub_read(tmp_path, bl, blb):
    """Run the read deck of the 16-row table at ss on the stand-ins; return its figures."""
    spec = read_spec(Path("specs/column16.yaml"))
    sae = spec.timing.sae.rise * 1e9
    stop = spec.timing.sae.fall * 1e9 - 0.1
    stubs = tmp_path / "stubs.spice"
    stubs.write_text(STUBS.format(sae=f"{sae:g}", stop=f"{stop:g}", bl=bl, blb=blb, bl_stop=bl - 0.5,
                                  blb_stop=blb - 0.3))
    deck = sense_study.read_deck(spec, 1.2)
    return run_deck(deck, tmp_path / "read", SS, includes=[stubs], expect=sense_study.READ_FIGURES)


def test_common_mode_against_given_levels(tmp_path):
    print("BL at 1.50 V and BLB at 0.45 V as SAE rises at ss give a common mode of 0.6019 VDD")
    figures = stub_read(tmp_path, 1.50, 0.45)
    print(f"BL {figures['bl_at_sae']:.4f} V, BLB {figures['blb_at_sae']:.4f} V, "
          f"common mode {figures['common_mode_of_vdd']:.4f} of VDD")
    # (1.50 V + 0.45 V) / (2 x 1.62 V) = 1.95 / 3.24 = 0.60185
    assert figures["bl_at_sae"] * 1e3 == pytest.approx(1500.0, abs=1.0)
    assert figures["blb_at_sae"] * 1e3 == pytest.approx(450.0, abs=1.0)
    assert figures["common_mode_of_vdd"] == pytest.approx(0.60185, abs=5e-4)
    assert figures["dout_end"] * 1e3 == pytest.approx(1620.0, abs=1.0)
    sense_study.check_reads([SS], [figures])


def read_figures(bl=1.77, blb=0.40, dout=1.8, vdd=1.8):
    return {"bl_at_sae": bl, "blb_at_sae": blb, "dout_end": dout, "common_mode_of_vdd": (bl + blb) / (2 * vdd)}


@pytest.mark.parametrize("figures, fault", [
    (read_figures(bl=0.40, blb=1.77), "BL at or below BLB at SAE at tt"),
    (read_figures(bl=0.90, blb=0.90), "BL at or below BLB at SAE at tt"),
    (read_figures(dout=0.899), "gave DOUT low at tt"),
])
def test_wrong_read_fails(figures, fault):
    print(f"a read of a stored 1 with {figures} fails: {fault}")
    with pytest.raises(sense_study.StudyError, match=fault):
        sense_study.check_reads([TT], [figures])


def test_read_just_right_is_kept():
    print("a read with BL 1 mV above BLB and DOUT 1 mV above VDD/2 is kept")
    sense_study.check_reads([TT], [read_figures(bl=0.901, blb=0.900, dout=0.901)])


@pytest.mark.parametrize("name, value", [("blb_at_sae", None), ("bl_at_sae", float("nan")),
                                         ("common_mode_of_vdd", "0.6"), ("dout_end", float("inf"))])
def test_garbled_read_figure_fails(name, value):
    print(f"a read figure {name} of {value!r} fails")
    figures = read_figures()
    figures[name] = value
    with pytest.raises(sense_study.StudyError, match=f"no number for {name}"):
        sense_study.check_reads([TT], [figures])


def test_missing_read_figure_or_corner_fails():
    print("a read without blb_at_sae, and a corner without a read, fail")
    figures = read_figures()
    del figures["blb_at_sae"]
    with pytest.raises(sense_study.StudyError, match="no number for blb_at_sae"):
        sense_study.check_reads([TT], [figures])
    with pytest.raises(sense_study.StudyError, match="1 reads for 2 corners"):
        sense_study.check_reads([TT, SS], [read_figures()])


@pytest.mark.parametrize("fault", ["swapped", "missing", "nan"])
def test_common_mode_command_refuses_a_bad_read(tmp_path, monkeypatch, capsys, fault):
    print(f"the common-mode command refuses a {fault} read at sf with status 1")
    monkeypatch.setattr(sense_study, "netlist_block", lambda name, sizes, folder: Path(folder) / f"{name}.spice")
    bad = {"swapped": read_figures(bl=0.40, blb=1.77), "nan": read_figures(bl=float("nan"))}.get(fault)
    if fault == "missing":
        bad = read_figures()
        del bad["bl_at_sae"]
    monkeypatch.setattr(sense_study, "run_decks",
                        lambda jobs, count=None: [dict(bad if job["corner"].name == "sf" else read_figures())
                                                  for job in jobs])
    status = sense_study.main(["--common-mode", "--work", str(tmp_path)])
    assert status == 1
    assert "at sf" in capsys.readouterr().err


def test_common_mode_reads_the_whole_column_wire(tmp_path, monkeypatch):
    print("the common-mode command loads each bitline with the wire of 16 rows and of the periphery, in fF")
    import yaml
    made = []
    monkeypatch.setattr(sense_study, "netlist_block",
                        lambda name, sizes, folder: made.append(name) or Path(folder) / f"{name}.spice")
    decks = {}

    def run_decks(jobs, count=None):
        decks.update({job["corner"].name: job["deck_text"] for job in jobs})
        return [read_figures(vdd=job["corner"].vdd) for job in jobs]
    monkeypatch.setattr(sense_study, "run_decks", run_decks)
    assert sense_study.main(["--common-mode", "--work", str(tmp_path)]) == 0
    assert sorted(made) == ["sopwise_cell", "sopwise_precharge", "sopwise_sense", "sopwise_write"]
    loads = yaml.safe_load(Path("sizes/column16.yaml").read_text())["bitline"]["corners"]
    for corner, entry in loads.items():
        wire = 16 * entry["row_wire_ff"] + entry["periphery_wire_ff"]
        # 16 x 1.9814 fF of rows and 16.789 fF over the periphery and the clamp row come to 48.491 fF
        assert wire == pytest.approx(48.491, abs=0.01)
        assert f"cwire_bl bl 0 {wire:.3f}f" in decks[corner]
