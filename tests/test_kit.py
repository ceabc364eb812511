import pytest

from kelcap import kit


def test_loads_from_pdk_root():
    loaded = kit.load()
    assert loaded.spiceinit.is_file()
    assert loaded.model_file(kit.MOS_LIB).is_file()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load()


def test_pdk_root_without_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="not found"):
        kit.load(pdk_root=str(tmp_path))


def test_missing_model_file_fails(tmp_path):
    models = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").write_text("* empty\n")
    (models / kit.MOS_LIB).write_text("* empty\n")
    with pytest.raises(kit.KitError, match=kit.CAP_LIB):
        kit.load(pdk_root=str(tmp_path))


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit")


def test_corner_sections():
    slow = kit.corner("slow_hot")
    assert (slow.mos_section, slow.cap_section, slow.temp) == ("mos_ss", "cap_wcs", 125)
    fast = kit.corner("fast_cold")
    assert (fast.mos_section, fast.cap_section, fast.temp) == ("mos_ff", "cap_bcs", -40)
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("nokit_corner")


def test_corner_sections_exist_in_kit():
    loaded = kit.load()
    mos = loaded.model_file(kit.MOS_LIB).read_text().lower()
    cap = loaded.model_file(kit.CAP_LIB).read_text().lower()
    for corner in kit.ALL_CORNERS.values():
        assert f".lib {corner.mos_section}\n" in mos
        assert f".lib {corner.cap_section}\n" in cap
