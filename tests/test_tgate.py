import tomllib

import pytest

from kelcap import design


# the design file's switch entry

def design_file(tmp_path, change):
    data = tomllib.loads(design.PATH.read_text())
    built = data["status"]["built"]
    change(data["design"][built])
    path = tmp_path / "design.toml"
    path.write_text(design.text(built, data["status"]["meets_every_row"], data["design"]))
    return path


def test_the_committed_switch_reads():
    sizes = design.load().switch
    assert sizes == {"finger_w": 2.0, "nmos": 32, "pmos": 64}


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("switch"), "no switch entry"),
    (lambda entry: entry.update(switch="32/64"), "no switch entry"),
    (lambda entry: entry["switch"].pop("pmos"), "switch holds"),
    (lambda entry: entry["switch"].update(length=0.13), "switch holds"),
    (lambda entry: entry["switch"].update(nmos=31), "switch.nmos needs an even finger count"),
    (lambda entry: entry["switch"].update(pmos=0), "switch.pmos needs an even finger count"),
    (lambda entry: entry["switch"].update(nmos=True), "switch.nmos needs an even finger count"),
    (lambda entry: entry["switch"].update(finger_w="2.0"), "switch.finger_w must be a positive width"),
    (lambda entry: entry["switch"].update(finger_w=-2.0), "switch.finger_w must be a positive width"),
])
def test_a_missing_or_garbled_switch_fails(change, message, tmp_path):
    found = design.load(design_file(tmp_path, change))
    with pytest.raises(design.DesignError, match=message):
        found.switch
    # the CCII does not need the switch, so its sizes still read
    assert found.ccii
