# Kit module
import pytest

from sopwise import kit


def test_kit_files_are_found(capsys):
    print("each kit file the build asks for exists under PDK_ROOT")
    capsys.readouterr()
    for name in kit.FILES:
        assert kit.main([name]) == 0
        path = capsys.readouterr().out.strip()
        assert path.startswith(str(kit.kit_root()))


def test_kit_named_by_pdk(monkeypatch):
    print("PDK names the kit folder, and an unknown kit fails")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="no kit folder"):
        kit.kit_root()
    assert kit.main(["corners"]) == 1


def test_missing_pdk_root_fails(monkeypatch):
    print("an unset PDK_ROOT fails")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_missing_kit_file_fails():
    print("a file the kit does not have fails")
    with pytest.raises(kit.KitError, match="has no file"):
        kit.kit_file("libs.tech/none/{kit}.none")


@pytest.mark.parametrize("words", [[], ["gds"], ["corners", "magicrc"]])
def test_unknown_request_fails(words):
    print(f"a request of {words} fails")
    assert kit.main(words) == 2


def test_drawn_ranges_are_ordered():
    print("every drawable range starts at or above the grid and ends above its start")
    for ranges in (kit.DRAWN_WIDTH, kit.DRAWN_LENGTH):
        for least, greatest in ranges.values():
            assert kit.GRID <= least < greatest


def test_lib_sections_of_the_kit():
    print("the kit's model library holds the five corners, in its own order")
    path = kit.kit_file(kit.CORNERS_FILE)
    text = path.read_text()
    sections = kit.lib_sections()
    assert len(set(sections)) == len(sections)
    corners = ("tt", "ss", "ff", "sf", "fs")
    assert set(corners) <= set(sections)
    in_file = sorted(corners, key=lambda name: text.index(f"\n.lib {name}\n"))
    assert [name for name in sections if name in corners] == in_file
    print(f"  {len(sections)} sections, corners in the order {', '.join(in_file)}")


def test_lib_sections_skips_calls(tmp_path):
    print("a .lib line with a file and a section is a call, not a section")
    path = tmp_path / "calls.lib.spice"
    path.write_text("* two sections\n.lib tt\n.lib other.lib.spice tt $ a call\n.endl tt\n"
                    ".LIB ss\n.endl\n.lib other.lib.spice ss\n")
    assert kit.lib_sections(path) == ("tt", "ss")


def test_truncated_library_fails(tmp_path):
    print("a copy of the library cut inside a section fails")
    text = kit.kit_file(kit.CORNERS_FILE).read_text()
    cut = text.index("\n.endl ss\n")
    path = tmp_path / "sky130.lib.spice"
    path.write_text(text[:cut])
    with pytest.raises(kit.KitError, match="section ss has no .endl"):
        kit.lib_sections(path)


@pytest.mark.parametrize("text, words", [
    ("* comments only\n.lib other.lib.spice tt\n", "defines no .lib section"),
    ("", "defines no .lib section"),
    (".lib tt\n.endl tt\n.endl ss\n", "no open section"),
    (".lib tt\n.lib ss\n.endl ss\n.endl tt\n", "opens inside section tt"),
    (".lib tt\n.endl ss\n", ".endl ss closes section tt"),
    (".lib tt\n.endl tt\n.lib tt\n.endl tt\n", "defined twice"),
    (".lib\n", "with no name"),
])
def test_bad_library_fails(tmp_path, text, words):
    print(f"a library that must fail with '{words}'")
    path = tmp_path / "bad.lib.spice"
    path.write_text(text)
    with pytest.raises(kit.KitError, match=words):
        kit.lib_sections(path)


def test_missing_library_fails(tmp_path):
    print("a library file that is not there fails")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.lib_sections(tmp_path / "absent.lib.spice")
