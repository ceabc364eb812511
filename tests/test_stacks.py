import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from kelcap import cells, stacks


def pair():
    return stacks.candidate("ccii_amplifier_vcm").stack("pair")


def device(vgs, vdss, vds=0.3):
    return {"vgs": vgs, "vds": vds, "vdss": vdss, "vth": 0.35, "ids": 10e-6}


def ops(tail_vdss=0.149, load_vgs=0.50):
    """Floor and ceiling ops of the pair stack, whose Y needs exactly 0.6 V."""
    def devices(pair_vgs, diode_vgs):
        return {
            "MT": device(0.45, tail_vdss, vds=0.45),
            "M1": device(pair_vgs, 0.12),
            "M2": device(pair_vgs, 0.12),
            "M3": device(0.50, 0.15, vds=0.50),
            "M5": device(diode_vgs, 0.15, vds=diode_vgs),
        }

    return {"devices": devices(0.40, 0.50), "nodes": {}}, {"devices": devices(0.42, load_vgs), "nodes": {}}


def test_import_leaves_ngspice_out():
    # a fresh interpreter, because other test files import kelcap.spice
    code = "import kelcap.stacks, sys; assert 'kelcap.spice' not in sys.modules"
    root = Path(__file__).parent.parent
    subprocess.run([sys.executable, "-c", code], cwd=root, env={**os.environ, "PYTHONPATH": str(root)}, check=True)


# sums against a hand calculation

def test_pair_sums_by_hand():
    # floor 0.149 + 0.05 + 0.40 = 0.599 V, ceiling 0.50 + 0.12 + 0.05 - 0.42 = 0.25 V
    row = stacks.evaluate(pair(), "tt", *ops(), "ccii_amplifier_vcm")
    labels = [label for label, _ in row.floor + row.ceiling]
    assert labels == ["MT.vdsat+50m", "M1.vgs", "M5.vgs", "M1.vdsat+50m", "-M1.vgs"]
    assert [value for _, value in row.ceiling] == pytest.approx([0.50, 0.17, -0.42], abs=1e-12)
    assert row.low == pytest.approx(0.599, abs=1e-9)
    assert row.high == pytest.approx(1.2 - 0.25, abs=1e-9)
    assert row.total == pytest.approx(0.599 + 0.25, abs=1e-9)
    assert row.unsaturated == ()


def test_floor_edge_by_one_millivolt():
    inside = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.149))
    outside = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.151))
    assert inside.slack == pytest.approx(1e-3, abs=1e-9) and inside.passed
    assert outside.slack == pytest.approx(-1e-3, abs=1e-9) and not outside.passed


def test_ceiling_edge_by_one_millivolt():
    # ceiling 0.849 + 0.17 - 0.42 = 0.599 V leaves Y up to 0.601 V
    inside = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.10, load_vgs=0.849))
    outside = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.10, load_vgs=0.851))
    assert inside.high == pytest.approx(0.601, abs=1e-9)
    assert inside.slack == pytest.approx(1e-3, abs=1e-9) and inside.passed
    assert outside.slack == pytest.approx(-1e-3, abs=1e-9) and not outside.passed


def test_unsaturated_device_is_listed():
    floor, ceiling = ops()
    ceiling["devices"]["M2"] = device(0.40, 0.12, vds=0.10)
    row = stacks.evaluate(pair(), "tt", floor, ceiling)
    assert row.unsaturated == ("M2",)


# worst picks

def test_worst_in_both_orders():
    tight = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.151))
    easy = stacks.evaluate(pair(), "tt", *ops(tail_vdss=0.10))
    assert tight.slack < easy.slack
    assert stacks.worst([tight, easy]) is tight
    assert stacks.worst([easy, tight]) is tight


def test_worst_tie_goes_to_the_earlier_row():
    first = stacks.evaluate(pair(), "tt", *ops(), "first")
    second = stacks.evaluate(pair(), "tt", *ops(), "second")
    assert stacks.worst([first, second]) is first
    assert stacks.worst([second, first]) is second


# missing inputs

def test_missing_term_device_fails():
    floor, ceiling = ops()
    del floor["devices"]["M1"]
    with pytest.raises(stacks.HeadroomError, match="no M1 for M1"):
        stacks.evaluate(pair(), "tt", floor, ceiling)


def test_missing_other_device_fails():
    floor, ceiling = ops()
    del ceiling["devices"]["M2"]
    with pytest.raises(stacks.HeadroomError, match="no M2 in the op values"):
        stacks.evaluate(pair(), "tt", floor, ceiling)


def test_missing_vdss_fails():
    floor, ceiling = ops()
    del floor["devices"]["MT"]["vdss"]
    with pytest.raises(stacks.HeadroomError, match="no vdss for MT"):
        stacks.evaluate(pair(), "tt", floor, ceiling)


# candidates of a given cell

def test_candidate_takes_the_given_cell():
    drawn = cells.ccii()
    length = 2 * drawn.device("M1")[0].length
    groups = tuple(replace(group, length=length) if group.name == "pair" else group for group in drawn.groups)
    resized = stacks.candidate("ccii_amplifier_vcm", replace(drawn, groups=groups))
    assert resized.stack("pair").device("M1").length == length
    assert pair().device("M1").length == drawn.device("M1")[0].length
