import pytest

from fracdelay_sizer import kit, ngspice


def test_missing_pdk_root_is_named(no_pdk):
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()


def test_wrong_pdk_root_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=f"PDK_ROOT={tmp_path} holds no ihp-sg13g2"):
        kit.root()


def test_kit_without_models_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ngspice models"):
        kit.root()


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.root("nokit")


def test_corners_of_the_specification(corners):
    assert [corner.name for corner in corners] == ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
    slow = corners[1]
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.14, -20, "wcs", "wcs")


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.corners(tmp_path / "vtc.limits.toml")


def test_garbled_limits_file_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = tt\n')
    with pytest.raises(kit.KitError, match="can't be read"):
        kit.corners(path)


def test_limits_of_another_kit_fail(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corners(path)


def test_corner_without_supply_fails(tmp_path):
    path = tmp_path / "vtc.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(kit.KitError, match="vdd"):
        kit.corners(path)


def test_ngspice_returns_printed_figures(tmp_path):
    deck = "divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\necho \"half = 0.5\"\n.endc\n.end\n"
    figures = ngspice.run(deck, tmp_path)
    assert figures["half"] == 0.5
    assert (tmp_path / ".spiceinit").is_file()


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nv1 a 0 1.2\nxm1 a a 0 0 nosuchmodel w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path)


def test_failed_measure_fails(tmp_path):
    deck = ("no crossing\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 0.1n 20n\n"
            "meas tran late when v(a)=5 rise=1\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        ngspice.run(deck, tmp_path)


def test_print_of_a_missing_vector_fails(tmp_path):
    # ngspice only warns here and exits with 0
    deck = "divider\nv1 a 0 1.2\nr1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="nowhere is not available"):
        ngspice.run(deck, tmp_path)


def test_ngspice_without_kit_fails(no_pdk, tmp_path):
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        ngspice.run("empty\n.end\n", tmp_path)
