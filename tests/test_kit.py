"""Kit technology data."""

import pytest

from pegab import kit


def test_rules_come_from_the_kit():
    print("Cnt.a", kit.rule("Cnt.a"), "ptap1_minLW", kit.rule("ptap1_minLW"))
    assert kit.rule("Cnt.a") == pytest.approx(0.16)
    assert kit.rule("ptap1_minLW") == pytest.approx(0.78)
    assert kit.grid() == pytest.approx(0.005)


def test_layers_come_from_the_kit():
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal2.pin") == (10, 2)


def test_unknown_rule_and_layer_fail():
    with pytest.raises(kit.KitError):
        kit.rule("Nothing.z")
    with pytest.raises(kit.KitError):
        kit.layer("Nothing")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError):
        kit.klayout_path("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.pdk_root()


@pytest.mark.parametrize("text, value", [("0.78u", 0.78), ("1.5", 1.5), (2, 2.0), ("350n", 0.35)])
def test_lengths_carry_their_unit(text, value):
    assert kit.length_um(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0.78q", "", "u", "1.2.3u"])
def test_garbled_lengths_fail(text):
    with pytest.raises(kit.KitError):
        kit.length_um(text)


def test_snap_rounds_to_the_grid():
    assert kit.snap(0.7801) == pytest.approx(0.785)
    assert kit.snap(0.7801, up=False) == pytest.approx(0.78)
    assert kit.snap(0.78) == pytest.approx(0.78)
