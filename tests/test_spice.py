import pytest

from kelcap import kit, spice


def test_figures_read_and_missing_fails():
    text = "beta0 = 0.999\nrx = 1.5e+02\nnote: rz = pending\n"
    assert spice.figures(text, ["beta0", "rx"]) == {"beta0": 0.999, "rx": 150.0}
    with pytest.raises(spice.SpiceError, match="rz"):
        spice.figures(text, ["rz"])


def test_garbled_value_is_not_read():
    with pytest.raises(spice.SpiceError, match="rx"):
        spice.figures("rx = 1.5.3e\n", ["rx"])


def test_ngspice_error_fails(tmp_path):
    deck = "broken deck\nr1 a 0 {undefined_parameter}\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, kit.load(), folder=tmp_path)
    assert (tmp_path / "run.log").is_file()


def test_plain_deck_runs(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    values = spice.figures(spice.run(deck, kit.load(), folder=tmp_path), ["v(b)"])
    assert values["v(b)"] == pytest.approx(0.75)


def test_run_asks_ngspice_for_one_thread(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    spice.run(deck, kit.load(), folder=tmp_path)
    assert (tmp_path / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
