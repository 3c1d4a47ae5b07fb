# Batch ngspice runner tests
import pytest

from sopwise.ngspice import Corner, RunError, corner_header, parse_figures, run_deck, run_decks

TT = Corner("tt", "tt", 1.8, 27)
SS_HIGH = Corner("ss", "ss", 1.62, 125, "high")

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


NO_SOLUTION = """* a source that asks for v(x) = v(x) + 1
b1 x 0 v=v(x)+1
r1 x 0 1k
.control
op
let level = v(x)
echo "level_v = $&level"
.endc
.end
"""


def test_deck_that_fails_to_converge_fails(tmp_path):
    print("an operating point with no solution must fail and keep its log")
    with pytest.raises(RunError) as error:
        run_deck(NO_SOLUTION, tmp_path / "run", TT, expect=("level_v",))
    assert "run.log" in str(error.value)
    assert (tmp_path / "run" / "run.log").is_file()


def test_failed_measure_fails(tmp_path):
    print("a measure that ngspice marks as failed must fail")
    deck = DIVIDER.replace('echo "mid_v = $&half"', 'echo "mid_v = $&half"\necho "rise_ps = failed"')
    with pytest.raises(RunError, match="measure failed"):
        run_deck(deck, tmp_path / "run", TT)


def test_silent_deck_fails(tmp_path):
    print("a run that prints no figure fails even where none is expected")
    deck = DIVIDER.replace('echo "mid_v = $&half"', "")
    with pytest.raises(RunError, match="printed no figure"):
        run_deck(deck, tmp_path / "run", TT)


def test_passive_corner_swaps_files():
    print("a corner with high passives loads the high resistor and capacitor files")
    header = corner_header(SS_HIGH)
    assert "parameters_res_high.spice" in header and "parameters_cap_high.spice" in header
    assert "parameters_fet_ss.spice" in header
    assert "_nom.spice" not in header and "res_typical" not in header
    assert ".lib " not in header


def test_passive_corner_runs(tmp_path):
    print("the divider runs at ss with high passives")
    figures = run_deck(DIVIDER, tmp_path / "run", SS_HIGH, expect=("mid_v",))
    assert figures["mid_v"] == pytest.approx(1.215, rel=1e-6)


def test_unknown_passives_fail():
    print("a passive corner the kit lacks must fail")
    with pytest.raises(RunError, match="passives"):
        corner_header(Corner("tt", "tt", 1.8, 27, "nokit"))


def test_runs_keep_job_order(tmp_path):
    print("two runs at once return their figures in job order, each in its own folder")
    jobs = [{"deck_text": DIVIDER.replace("3k", resistor), "folder": tmp_path / name, "corner": TT,
             "expect": ("mid_v",)} for name, resistor in (("a", "1k"), ("b", "3k"))]
    first, second = run_decks(jobs, count=2)
    assert first["mid_v"] == pytest.approx(0.9, rel=1e-6)
    assert second["mid_v"] == pytest.approx(1.35, rel=1e-6)


def test_failed_job_fails_the_set(tmp_path):
    print("one failing run among several fails the set")
    jobs = [{"deck_text": DIVIDER, "folder": tmp_path / "good", "corner": TT, "expect": ("mid_v",)},
            {"deck_text": NO_SOLUTION, "folder": tmp_path / "bad", "corner": TT, "expect": ("level_v",)}]
    with pytest.raises(RunError):
        run_decks(jobs, count=2)


def test_shared_folder_is_refused(tmp_path):
    print("two runs in one folder are refused")
    jobs = [{"deck_text": DIVIDER, "folder": tmp_path / "same", "corner": TT}] * 2
    with pytest.raises(RunError, match="same folder"):
        run_decks(jobs)


def test_runs_use_the_sign_off_behaviour_and_iteration_limits(tmp_path):
    print("every run starts with ngbehavior=hsa and one thread, and bounds its iterations by count")
    run_deck(DIVIDER, tmp_path / "run", TT, expect=("mid_v",))
    init = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in init and "set num_threads=1" in init
    options = [line for line in (tmp_path / "run" / "run.sp").read_text().splitlines() if line.startswith(".options")]
    assert options == [".options itl1=2000 itl2=2000 itl4=100 gminsteps=10 srcsteps=10"]


def test_nominal_corner_writes_out_its_section():
    print("a nominal corner loads its section's files by full path, with no .lib call")
    header = corner_header(Corner("sf", "sf", 1.62, -40))
    assert ".lib " not in header
    assert "parameters_fet_sf.spice" in header and "parameters_res_nom.spice" in header
    assert all(line.split()[1].startswith("/") for line in header.splitlines() if line.startswith(".include"))


def test_written_section_matches_the_library_call(tmp_path):
    print("an nfet's threshold and gm at sf agree to 1e-9 between the written section and a .lib call")
    import os
    import subprocess
    from sopwise import cellsize, kit
    corner = Corner("sf", "sf", 1.62, -40)
    job = cellsize.operating_point_job(corner, tmp_path / "written")
    written = run_deck(**job)

    # Run the same deck through the kit's own .lib call
    folder = tmp_path / "called"
    folder.mkdir()
    (folder / ".spiceinit").write_text((tmp_path / "written" / ".spiceinit").read_text())
    lines = job["deck_text"].splitlines()
    deck = [lines[0], f".lib {kit.kit_file(kit.CORNERS_FILE)} sf", ".temp -40", ".param vdd=1.62"] + lines[1:]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), check=False)
    called = parse_figures(result.stdout)
    for name in ("vthn", "gmn", "vthp", "gmp"):
        assert called[name] == pytest.approx(written[name], rel=1e-9, abs=0.0)
        assert abs(called[name]) > 1e-6
