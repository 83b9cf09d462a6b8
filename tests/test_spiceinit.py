# ============================================================================
# test_spiceinit.py : the kit's .spiceinit beside each bench deck
# ============================================================================

import os

import pytest

from mekal import tech
from mekal.measure import spice

ONE_THREAD = b"set num_threads=1\n"
BENCH      = ("settings check\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\n"
              "let vos_uv = v(a)\necho \"vos_uv = $&vos_uv\"\n.endc\n")


def kit_settings():
    path = os.path.join(os.environ["PDK_ROOT"], tech.KIT, *spice.KIT_SETTINGS)
    with open(path, "rb") as stream:
        return stream.read()


def folder_settings(folder):
    with open(os.path.join(folder, ".spiceinit"), "rb") as stream:
        return stream.read()


def fake_kit(root, settings):
    folder = root / tech.KIT / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_bytes(settings)


# ----------------------------------------------------------------------------
# Copied settings
# ----------------------------------------------------------------------------


def test_run_folder_holds_the_kit_settings(tmp_path):
    kit = kit_settings()
    separator = b"" if kit.endswith(b"\n") else b"\n"

    folder = tmp_path / "run"
    assert spice.run_bench(BENCH, "* no subcircuit\n", folder) == {"vos_uv": 1.0}
    assert folder_settings(folder) == kit + separator + ONE_THREAD


def test_final_newline_is_added(tmp_path, monkeypatch):
    fake_kit(tmp_path, b"* settings\nset noinit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    spice.write_settings(tmp_path)
    assert folder_settings(tmp_path) == b"* settings\nset noinit\n" + ONE_THREAD


# ----------------------------------------------------------------------------
# Missing settings
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("with_kit", [False, True], ids=["empty_root", "kit_without_file"])
def test_missing_kit_settings_names_the_path(with_kit, tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    root.mkdir()
    if with_kit:
        (root / tech.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    missing = os.path.join(root, tech.KIT, *spice.KIT_SETTINGS)

    with pytest.raises(spice.MeasureError, match="missing") as caught:
        spice.write_settings(tmp_path)
    assert missing in str(caught.value)
