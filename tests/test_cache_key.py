# Run context digest tests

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
