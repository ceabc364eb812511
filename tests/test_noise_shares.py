import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kelcap import persample

SCRIPT = Path(__file__).parent.parent / "benches" / "ccii_noise.py"


@pytest.fixture(scope="module")
def post():
    spec = importlib.util.spec_from_file_location("ccii_noise_post", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("nets, group", [
    (("X", "GA", "VDD"), "output"), (("VSS", "GN", "X"), "output"),
    (("Z", "GA", "VDD"), "z"), (("Z", "GN", "VSS"), "z"),
    (("GA", "Y", "TAIL"), "pair"), (("TAIL", "X", "D2"), "pair"),
    (("D2", "D2", "VDD"), "mirror"), (("GA", "D2", "VDD"), "mirror"), (("VDD", "GA", "GA"), "mirror"),
    (("X", "VSS", "VSS"), "rest"), (("TAIL", "IBIAS", "VSS"), "rest"), (("VR", "D2", "VDD"), "rest"),
])
def test_group_by_nets(post, nets, group):
    assert post.group_of(nets) == group


def test_extracted_names_are_read_by_their_net(post, tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* extracted\n.subckt ccii X Y Z IBIAS VDD VSS\n"
        "X0 VSS__label5xt73 gn__a_2016_370t12 X__label0xt1 VSS__label5xt72 sg13_lv_nmos w=0.5u l=0.5u\n"
        "X1 tail__a_1t2 Y__label1 ga__a_3t4 VSS__label5 sg13_lv_nmos w=2u l=0.5u\n"
        "C0 X VSS 1f\n.ends ccii\n")
    found = post.transistors(tmp_path)
    assert found == {"x0": ("VSS", "GN", "X"), "x1": ("TAIL", "Y", "GA")}
    assert [post.group_of(nets) for nets in found.values()] == ["output", "pair"]


def test_no_netlist_fails(post, tmp_path):
    with pytest.raises(post.ReadError):
        post.transistors(tmp_path)


def test_shares_by_hand(post):
    # flat densities: the window's integral cancels, so the shares are the densities' ratios
    frequency = np.linspace(1e6, 5e9, 4001)
    flat = np.ones_like(frequency)
    devices = {"a": ("GA", "Y", "TAIL"), "b": ("X", "GA", "VDD"), "c": ("TAIL", "IBIAS", "VSS")}
    by_device = {"a": 1e-24 * flat, "b": 3e-24 * flat, "c": 0.5e-24 * flat}
    found = post.shares(frequency, devices, by_device, 0.5e-24 * flat, 6e-24 * flat, 19.5e-9)
    assert found["pair"] == pytest.approx(100 / 6, rel=1e-9)
    assert found["output"] == pytest.approx(50, rel=1e-9)
    assert found["switches"] == pytest.approx(100 / 12, rel=1e-9)
    # c and what no device names make up the rest
    assert found["rest"] == pytest.approx(100 - 100 / 6 - 50 - 100 / 12, rel=1e-9)
    assert found["mirror"] == found["z"] == 0


def test_shares_follow_the_window(post):
    # a device noisy only above the window's first zero counts for little
    frequency = np.linspace(1e6, 5e9, 20001)
    low = np.where(frequency < 20e6, 1e-24, 0.0)
    high = np.where(frequency > 1e9, 1e-24, 0.0)
    devices = {"a": ("GA", "Y", "TAIL"), "b": ("X", "GA", "VDD")}
    found = post.shares(frequency, devices, {"a": low, "b": high}, 0 * low, low + high, 19.5e-9)
    weight = persample.window(frequency, 19.5e-9)
    expected = np.trapezoid(low * weight, frequency) / np.trapezoid((low + high) * weight, frequency)
    assert found["pair"] == pytest.approx(100 * expected, rel=1e-9)
    assert found["pair"] > 90


def test_parts_above_the_total_fail(post):
    frequency = np.linspace(1e6, 5e9, 101)
    flat = np.ones_like(frequency)
    with pytest.raises(post.ReadError):
        post.shares(frequency, {"a": ("GA", "Y", "TAIL")}, {"a": 2e-24 * flat}, 0 * flat, 1e-24 * flat, 19.5e-9)
