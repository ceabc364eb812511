from pathlib import Path

import pytest

from kelcap import spice, wiring

CASES = Path(__file__).parent / "cases" / "wiring"
HAND = CASES / "hand.spice"


def test_hand_case():
    hand = wiring.read(HAND)
    assert hand.count == 7
    assert hand.total == pytest.approx(12.25)
    expected = {
        "X": (3.0, 4.5, 7.5, 0.0, {"Z": 4.0, "GN": 0.5}),
        "GN": (3.0, 2.0, 5.0, 0.0, {"Z": 1.5, "X": 0.5}),
        "Z": (0.0, 5.5, 5.5, 0.25, {"X": 4.0, "GN": 1.5}),
        "VSS": (0.0, 6.0, 6.0, 0.0, {"GN": 3.0, "X": 3.0}),
    }
    for net, (ground, coupling, total, own, partners) in expected.items():
        row = hand.row(net)
        assert (row.ground, row.coupling, row.total, row.own) == pytest.approx((ground, coupling, total, own))
        assert dict(row.partners) == pytest.approx(partners)
        assert [name for name, _ in row.partners] == list(partners)


def test_partners_follow_the_larger_coupling():
    assert [name for name, _ in wiring.read(CASES / "larger_y.spice").row("X").partners] == ["Y", "Z"]
    assert [name for name, _ in wiring.read(CASES / "larger_z.spice").row("X").partners] == ["Z", "Y"]


def test_nets_match_in_any_case():
    hand = wiring.read(HAND)
    assert hand.row("gn") == hand.row("GN") == hand.row("Gn")
    assert "gn" not in hand.nets()


def test_capacitor_within_a_net_has_its_own_line():
    text = wiring.table(wiring.read(HAND), ["Z"])
    assert "Z: 0.250 fF between nodes of its own, left out of its total" in text
    assert text.splitlines()[1].split()[:4] == ["Z", "0.000", "5.500", "5.500"]


@pytest.mark.parametrize("name, match", [
    ("absent.spice", r"absent\.spice: cannot read"),
    ("empty.spice", r"empty\.spice: the file is empty"),
    ("garbled.spice", r"garbled\.spice:3: cannot read the Cw line"),
    ("bad_value.spice", r"bad_value\.spice:3: cannot read the value '2fF'"),
    ("negative.spice", r"negative\.spice:3: Cw0 is negative"),
    ("no_wiring.spice", r"no_wiring\.spice: no Cw line"),
    ("other_capacitor.spice", r"other_capacitor\.spice:4: C1 is a capacitor that is not wiring"),
])
def test_bad_netlist_fails(name, match):
    with pytest.raises(wiring.WiringError, match=match):
        wiring.read(CASES / name)


def test_unknown_net_fails():
    with pytest.raises(wiring.WiringError, match=r"hand\.spice: no Cw node is on the net TAIL"):
        wiring.read(HAND).row("tail")


def test_report_figure_matches():
    assert wiring.compare(wiring.read(HAND), CASES / "report_equal.json", "hand") == pytest.approx((12.25, 0.0))


@pytest.mark.parametrize("report, match", [
    ("report_high.json", "0.51 % apart"),
    ("report_low.json", "0.51 % apart"),
    ("report_without_figure.json", "no figure hand.wiring_fF"),
])
def test_report_figure_differs_or_is_missing(report, match):
    with pytest.raises(wiring.WiringError, match=match):
        wiring.compare(wiring.read(HAND), CASES / report, "hand")


def test_command_line(capsys):
    assert wiring.main([str(HAND), "--nets", "x", "--report", str(CASES / "report_equal.json")]) == 0
    assert "signoff's hand.wiring_fF: 12.250 fF, 0.000 % apart" in capsys.readouterr().out
    with pytest.raises(SystemExit, match=r"kelcap wiring: .*report_low\.json"):
        wiring.main([str(HAND), "--report", str(CASES / "report_low.json")])


@pytest.mark.parametrize("text, farads", [
    ("2f", 2e-15), ("0.004p", 4e-15), ("1.5E-15", 1.5e-15), (".5F", 0.5e-15),
    ("3n", 3e-9), ("4u", 4e-6), ("2M", 2e-3), ("1meg", 1e6), ("1e-3k", 1.0),
])
def test_spice_values(text, farads):
    assert spice.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["2fF", "1.2.3", "f", "1e"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.value(text)
