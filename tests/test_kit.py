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
