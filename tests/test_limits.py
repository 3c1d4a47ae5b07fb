# Limits file reader
import pytest

from sopwise.limits import LimitsError, binding_row, read_corners

ROW = '[[spec]]\nname = "read_snm"\nfigure = "snm.read_snm_mv"\nmin = 150\n'


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_corners_come_from_the_limits_file():
    print("the project's limits file gives the five corners in order")
    corners = read_corners("signoff/sopwise.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "ss", "ff", "sf", "fs"]
    assert corners[1].vdd == pytest.approx(1.62) and corners[1].temp == pytest.approx(125)


@pytest.mark.parametrize("text, words", [
    ('kind = "analog"\n', "no corner"),
    ("[[corner]\nname = tt\n", "cannot read"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n', "corners"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n', "corners"),
])
def test_bad_corners_fail(tmp_path, text, words):
    print(f"a bad corner list must fail with '{words}'")
    with pytest.raises(LimitsError, match=words):
        read_corners(write(tmp_path, text))


def test_missing_limits_file_fails(tmp_path):
    print("a missing limits file must fail")
    with pytest.raises(LimitsError, match="cannot read"):
        read_corners(tmp_path / "absent.toml")
    with pytest.raises(LimitsError, match="cannot read"):
        binding_row("snm.read_snm_mv", tmp_path / "absent.toml")


def test_binding_row_of_the_project():
    print("the project's read SNM row holds at least 150 mV")
    assert binding_row("snm.read_snm_mv", "signoff/sopwise.limits.toml") == ("read_snm", 150.0, None)


def test_stretch_and_mismatch_rows_are_not_binding(tmp_path):
    print("a stretch row and a mismatch row on the same figure are passed over")
    text = ROW + ROW.replace("min = 150", "min = 300\nstretch = true") + ROW.replace("min = 150", "min = 1\nsamples = 30")
    assert binding_row("snm.read_snm_mv", write(tmp_path, text)) == ("read_snm", 150.0, None)


@pytest.mark.parametrize("text, words", [
    ("", "0 binding rows"),
    (ROW + ROW, "2 binding rows"),
    (ROW.replace("min = 150", 'min = "150"'), "not a number"),
    (ROW.replace("min = 150", "min = true"), "not a number"),
    (ROW.replace("min = 150\n", ""), "sets no bound"),
])
def test_bad_rows_fail(tmp_path, text, words):
    print(f"a bad row must fail with '{words}'")
    with pytest.raises(LimitsError, match=words):
        binding_row("snm.read_snm_mv", write(tmp_path, text))


def test_both_bounds_are_read(tmp_path):
    print("a row with a least and a greatest value gives both")
    text = ROW.replace("min = 150", "min = -10\nmax = 10")
    assert binding_row("snm.read_snm_mv", write(tmp_path, text)) == ("read_snm", -10.0, 10.0)
