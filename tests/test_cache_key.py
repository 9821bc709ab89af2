# Run context digest tests

import re
import shutil

import pytest

from yagelib import kit, spice

SECTION = "mos_tt"
NAME = "ihp-sg13g2"
NESTED = "sg13g2_moslv_parm.lib"


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A copy of the kit's model set under tmp_path, with stand-in OSDI files."""
    real = kit.find_kit(NAME)
    root = tmp_path / "pdk"

    # copy the run setup and the model files
    fake = kit.Kit(root, NAME)
    fake.spiceinit.parent.mkdir(parents=True)
    shutil.copy(real.spiceinit, fake.spiceinit)
    fake.models.mkdir()
    for path in real.model_files(SECTION) + [real.models / NESTED]:
        shutil.copy(path, fake.models / path.name)

    # stand in for the OSDI binaries, whose contents alone are hashed
    for path in real.osdi_files():
        copy = root / path.relative_to(real.root)
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_bytes(path.name.encode())

    # keep ngspice out of the test
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-test")
    return fake


def flip_bit(path):
    data = bytearray(path.read_bytes())
    data[len(data) // 2] ^= 0x01
    path.write_bytes(bytes(data))


def digest(pdk, tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a b\n.ends\n")
    return spice.Context(pdk, SECTION, netlist).digest


def test_fake_kit_is_self_contained(fake_kit):
    for path in fake_kit.model_files(SECTION) + fake_kit.osdi_files():
        assert path.is_relative_to(fake_kit.root)
        assert path.is_file()


def test_unchanged_kit_same_digest(fake_kit, tmp_path):
    assert digest(fake_kit, tmp_path) == digest(fake_kit, tmp_path)


def test_model_byte_changes_digest(fake_kit, tmp_path):
    before = digest(fake_kit, tmp_path)

    flip_bit(fake_kit.models / "sg13g2_moslv_mod.lib")

    assert digest(fake_kit, tmp_path) != before


def test_nested_model_byte_changes_digest(fake_kit, tmp_path):
    before = digest(fake_kit, tmp_path)

    flip_bit(fake_kit.models / NESTED)

    assert digest(fake_kit, tmp_path) != before


# made-up model library with a nested folder
CORNER_LIBRARY = """* made-up corner library
.LIB mos_tt
.include devices/mos.lib
.ENDL mos_tt
"""
DEVICES = """* made-up device models
.include parm.lib
.include "skew/tt.lib"
.model made_up_nmos nmos level=1 vto={made_up_vto}
"""
NESTED_FILES = ["devices/parm.lib", "devices/skew/tt.lib"]


@pytest.fixture
def nested_kit(tmp_path, monkeypatch):
    """A made-up kit whose section includes a file in a subfolder, which includes two more by
    paths relative to its own folder."""
    root = tmp_path / "pdk"
    made_up = kit.Kit(root, NAME)
    made_up.spiceinit.parent.mkdir(parents=True)
    made_up.spiceinit.write_text("setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )\n"
                                 "osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/made_up.osdi'\n")
    osdi = root / NAME / "libs.tech" / "ngspice" / "osdi" / "made_up.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"made-up OSDI")

    # write the library, its subfolder and the nested files
    (made_up.models / "devices" / "skew").mkdir(parents=True)
    made_up.model_library.write_text(CORNER_LIBRARY)
    (made_up.models / "devices" / "mos.lib").write_text(DEVICES)
    (made_up.models / "devices" / "parm.lib").write_text(".param made_up_vto = 0.4\n")
    (made_up.models / "devices" / "skew" / "tt.lib").write_text(".param made_up_skew = 1.0\n")

    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-test")
    return made_up


def test_nested_includes_found_in_their_own_folder(nested_kit):
    found = [path.relative_to(nested_kit.models).as_posix() for path in nested_kit.model_files(SECTION)]
    print(f"model files: {found}")
    assert found == ["cornerMOSlv.lib", "devices/mos.lib", "devices/parm.lib", "devices/skew/tt.lib"]


@pytest.mark.parametrize("nested", NESTED_FILES)
def test_byte_in_nested_folder_changes_digest(nested_kit, tmp_path, nested):
    before = digest(nested_kit, tmp_path)
    flip_bit(nested_kit.models / nested)
    after = digest(nested_kit, tmp_path)
    print(f"{nested}: {before[:12]} before, {after[:12]} after a changed byte")
    assert after != before


@pytest.mark.parametrize("nested", NESTED_FILES)
def test_missing_nested_file_raises(nested_kit, tmp_path, nested):
    (nested_kit.models / nested).unlink()
    with pytest.raises(kit.KitError, match=rf"cannot read \S*/models/{re.escape(nested)}:") as raised:
        digest(nested_kit, tmp_path)
    print(f"without {nested}: {raised.value}")


# ngspice 45 looks an include up in every sourcepath folder before the including file's own folder.
# The kit's .spiceinit and the read of the corner library both put the top model folder there, so
# a same-named file in the top folder is the one that ngspice loads.
@pytest.mark.parametrize("nested", NESTED_FILES)
def test_byte_in_same_named_top_file_changes_digest(nested_kit, tmp_path, nested):
    name = nested.removeprefix("devices/")
    top = nested_kit.models / name
    top.parent.mkdir(parents=True, exist_ok=True)
    top.write_text((nested_kit.models / nested).read_text().replace("0.4", "0.5").replace("1.0", "1.1"))

    before = digest(nested_kit, tmp_path)
    flip_bit(top)
    after = digest(nested_kit, tmp_path)
    print(f"{name} in the top folder beside {nested}: {before[:12]} before, {after[:12]} after a changed byte")
    assert after != before


def test_library_line_of_a_nested_file_is_followed(nested_kit, tmp_path):
    # a library line that names a file and a section loads that file too
    mos = nested_kit.models / "devices" / "mos.lib"
    mos.write_text(mos.read_text() + ".lib corners.lib fast\n")
    (nested_kit.models / "devices" / "corners.lib").write_text(".LIB fast\n.param made_up_fast = 1\n.ENDL fast\n")

    before = digest(nested_kit, tmp_path)
    flip_bit(nested_kit.models / "devices" / "corners.lib")
    after = digest(nested_kit, tmp_path)
    print(f"corners.lib named by a library line: {before[:12]} before, {after[:12]} after a changed byte")
    assert after != before
