# Batch ngspice runner tests
import pytest

from sopwise.ngspice import Corner, RunError, parse_figures, run_deck

TT = Corner("tt", "tt", 1.8, 27)

DIVIDER = """* divider
vdd top 0 {vdd}
r1 top mid 1k
r2 mid 0 3k
.control
op
let half = v(mid)
echo "mid_v = $&half"
.endc
.end
"""


def test_reads_a_figure(tmp_path):
    print("a divider prints three quarters of the supply")
    figures = run_deck(DIVIDER, tmp_path / "run", TT, expect=("mid_v",))
    assert figures["mid_v"] == pytest.approx(1.35, rel=1e-6)


def test_missing_figure_fails(tmp_path):
    print("a figure that is never printed must fail")
    with pytest.raises(RunError, match="no figure gain"):
        run_deck(DIVIDER, tmp_path / "run", TT, expect=("gain",))


def test_garbled_figure_fails(tmp_path):
    print("a garbled figure line must fail")
    deck = DIVIDER.replace('echo "mid_v = $&half"', 'echo "mid_v = 1.3x5"')
    with pytest.raises(RunError, match="no number"):
        run_deck(deck, tmp_path / "run", TT, expect=("mid_v",))


def test_deck_error_fails(tmp_path):
    print("a deck with an unknown element must fail and keep its log")
    deck = DIVIDER.replace("r2 mid 0 3k", "r2 mid 0 3k\nq9 a b c nomodel")
    with pytest.raises(RunError):
        run_deck(deck, tmp_path / "run", TT, expect=("mid_v",))
    assert (tmp_path / "run" / "run.log").is_file()


def test_failing_post_script_fails(tmp_path):
    print("a post script that fails must fail the run")
    with pytest.raises(RunError, match="post script"):
        run_deck(DIVIDER, tmp_path / "run", TT, expect=("mid_v",), post="exit 3")


def test_non_finite_figure_fails():
    print("a nan figure must fail")
    with pytest.raises(RunError, match="not finite"):
        parse_figures("snm = nan\n")
