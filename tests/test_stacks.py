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


# the complementary buffer

def buffer_stack(name):
    return stacks.candidate("buffer_complementary").stack(name)


def buffer_ops(stack, **values):
    """One op for every device of a buffer stack; values sets a device's vgs or vdss as NAME_vgs."""
    devices = {}
    for item in stack.devices:
        devices[item.name] = device(values.get(f"{item.name}_vgs", 0.40), values.get(f"{item.name}_vdss", 0.12),
                                    vds=0.50)
    return {"devices": devices, "nodes": values.get("nodes", {})}


def test_buffer_currents_by_hand():
    # 5 uA into MB, tails 4/4 and 8/8 of it, the replica 4/8, MON 8/2 of MQ, MOA 8/4 of MLA
    currents = stacks.quiescent(cells.buffer())
    expected = {"MTN": 5.0, "MTP": 5.0, "MN1": 2.5, "MP2": 2.5, "MFA": 2.5, "MLA": 5.0, "MKA": 5.0,
                "MOA": 10.0, "MOB": 10.0, "MQ": 2.5, "MON": 10.0, "MOP": 10.0}
    for name, microamps in expected.items():
        assert currents[name] == pytest.approx(microamps * 1e-6, rel=1e-12), name


def test_buffer_candidate_takes_the_given_cell():
    drawn = cells.buffer()
    groups = tuple(replace(group, length=2 * group.length) if group.name == "pair_p" else group
                   for group in drawn.groups)
    resized = stacks.candidate("buffer_complementary", buffer_cell=replace(drawn, groups=groups))
    assert resized.stack("pairs").device("MP1").length == 2 * drawn.device("MP1")[0].length
    assert resized.stack("pairs").device("MP1").bulk == "TP1"
    assert buffer_stack("pair_p").device("MP1").length == drawn.device("MP1")[0].length


def test_pairs_overlap_by_one_millivolt():
    # NMOS floor 0.12 + 0.05 + 0.30 = 0.47 V, PMOS ceiling 1.2 - (0.12 + 0.05 + VSG)
    stack = buffer_stack("pairs")
    inside = stacks.evaluate(stack, "tt", buffer_ops(stack, MN1_vgs=0.30, MP1_vgs=0.559))
    outside = stacks.evaluate(stack, "tt", buffer_ops(stack, MN1_vgs=0.30, MP1_vgs=0.561))
    assert inside.low == pytest.approx(0.47, abs=1e-9)
    assert inside.high == pytest.approx(0.471, abs=1e-9)
    assert inside.slack == pytest.approx(1e-3, abs=1e-9) and inside.passed
    assert outside.slack == pytest.approx(-1e-3, abs=1e-9) and not outside.passed


def sum_row(rest, moa_vdss, mob_vdss=0.125):
    stack = buffer_stack("sum")
    op = buffer_ops(stack, MOA_vdss=moa_vdss, MOB_vdss=mob_vdss, nodes={"O1": rest})
    return stacks.evaluate(stack, "tt", op)


def test_sum_edges_by_one_millivolt():
    # floor 0.125 + 0.05 = 0.175 V, ceiling 1.2 - (0.349 + 0.05) = 0.801 V
    assert sum_row(0.80, 0.349).slack == pytest.approx(1e-3, abs=1e-9)
    assert sum_row(0.80, 0.351).slack == pytest.approx(-1e-3, abs=1e-9)
    assert sum_row(0.176, 0.10).slack == pytest.approx(1e-3, abs=1e-9)
    assert sum_row(0.174, 0.10).slack == pytest.approx(-1e-3, abs=1e-9)
    assert sum_row(0.80, 0.349).need == (0.80, 0.80)


def test_sum_takes_the_nearer_limit_in_both_orders():
    near_top, near_bottom = sum_row(0.95, 0.15), sum_row(0.25, 0.15)
    assert near_top.slack == pytest.approx(1.2 - 0.2 - 0.95, abs=1e-9)
    assert near_bottom.slack == pytest.approx(0.25 - 0.175, abs=1e-9)


def test_sum_without_its_rest_level_fails():
    stack = buffer_stack("sum")
    with pytest.raises(stacks.HeadroomError, match="no voltage for node O1 at rest"):
        stacks.evaluate(stack, "tt", buffer_ops(stack))


def pair_entry(**changes):
    entry = {
        "name": "pair", "node": "IN", "need": [0.8, 0.8],
        "devices": [
            {"name": "MN1", "cell": "MN1", "pins": "PB IN TN", "current": "quiescent"},
            {"name": "MLB", "cell": "MLB", "pins": "PB PB VDD"},
        ],
        "sources": [["TN", "VSS", 2.5e-6]],
        "floor": [],
        "ceiling": ["MLB vgs", "MN1 vdsat", "-MN1 vgs"],
    }
    entry.update(changes)
    return entry


@pytest.mark.parametrize("changes, message", [
    ({"need": "resting"}, "is not \\[low, high\\]"),
    ({"need": 0.6}, "is not \\[low, high\\]"),
    ({"need": None, "at_edges": "yes"}, "not true or false"),
    ({"at_edges": True}, "takes no need"),
    ({"need": "rest", "held": ["IN"]}, "cannot be held"),
    ({"sources": [["TN", "VSS", "MN1"]]}, "is not \\[from, to, amps\\]"),
])
def test_bad_buffer_stack_fails(changes, message):
    with pytest.raises(stacks.HeadroomError, match=message):
        stacks.parse_stack(pair_entry(**changes), cells.buffer())


def test_missing_or_dead_buffer_current_fails():
    with pytest.raises(stacks.HeadroomError, match="no quiescent current for 'MN1'"):
        stacks.parse_stack(pair_entry(), cells.buffer(), currents={})
    with pytest.raises(stacks.HeadroomError, match="not a positive number"):
        stacks.parse_stack(pair_entry(), cells.buffer(), currents={"MN1": 0.0})


def test_well_off_the_stack_fails():
    drawn = cells.buffer()
    groups = tuple(replace(group, well="XW") if group.name == "pair_n" else group for group in drawn.groups)
    with pytest.raises(stacks.HeadroomError, match="well 'XW' is on no pin"):
        stacks.parse_stack(pair_entry(), replace(drawn, groups=groups))
