"""Supply current of the integrator."""

import math
import numbers
from dataclasses import dataclass

import numpy as np

from .. import gmid, switches


# clocked switches

@dataclass(frozen=True)
class Inverter:
    """The clock inverter of one switch: finger width and the finger counts of its NMOS and PMOS."""
    finger_w: float
    nmos: int
    pmos: int

    def __post_init__(self):
        for count in (self.nmos, self.pmos):
            if count < 2 or count % 2:
                raise gmid.GmidError(f"an inverter device needs an even finger count of 2 or more, not {count!r}")

    def __str__(self):
        return f"inverter {self.nmos}/{self.pmos} x {self.finger_w:g} um"


# one inverter PMOS finger per 16 switch PMOS fingers switched every switches.SIZES gate within 0.16 ns at ss_cold (transient)
SWITCH_FINGERS_PER_INVERTER_FINGER = 16


def checked_gate(gate):
    if not isinstance(gate, switches.Gate):
        raise gmid.GmidError(f"a switch is a switches.Gate, not {type(gate).__name__} {gate!r}")
    return gate


def even_count(count):
    return max(2, 2 * math.ceil(count / 2))


def inverter_for(gate):
    """The clock inverter that drives the PMOS gate of a switch."""
    checked_gate(gate)
    pmos = even_count(gate.pmos / SWITCH_FINGERS_PER_INVERTER_FINGER)
    return Inverter(gate.finger_w, even_count(pmos / 2), pmos)


def device_capacitance(table, key, fingers, finger_w, voltage):
    return fingers * table.value(key, finger_w, voltage) + table.value(f"{key}_END", finger_w, voltage)


def switch_gate_charge(gate, table, node):
    """Charge that takes the switch PMOS gate from 0 to VDD, its channel at node."""
    # The table holds the PMOS with its gate at 0 and its channel at V, which is
    # the switch PMOS with its gate V below the channel. So the rise of the gate
    # up to the channel is read down the table from node to 0 on its own grid.
    # Above the channel the device stays off and keeps the value at V = 0. With
    # the channel at 0.4, 0.6 and 0.8 V this came within 3.5 % of slow gate
    # ramps in ngspice at tt, where the on-state CGG at mid-rail gives 44 % more.
    points = np.append(table.voltages[table.voltages < node - 1e-9], node)
    values = [device_capacitance(table, "PMOS_CGG", gate.pmos, gate.finger_w, voltage) for voltage in points]
    return float(np.trapezoid(values, points)) + values[0] * (table.vdd - node)


def inverter_charge(inverter, table):
    """Charge that VDD gives the inverter's own output node in one cycle."""
    # Each drain swings between the on state at its own rail and the off state
    # at the other, and we take the mean of the two table values. The overlap
    # to the clock sees twice the swing, but about as much charge comes back
    # through the device that turns off (ground feeds the output as it rises),
    # so no Miller term and no shoot-through is added. Against transients of
    # the unloaded inverter (2 and 4 fingers of 0.5 to 2 um) this read 1 to 5 %
    # low at tt and slow_hot and 6 to 10 % low at fast_cold.
    vdd = table.vdd
    width = inverter.finger_w
    nmos = (device_capacitance(table, "NMOS_CDD", inverter.nmos, width, 0.0)
            + device_capacitance(table, "NMOS_CDD", inverter.nmos, width, vdd))
    pmos = (device_capacitance(table, "PMOS_CDD", inverter.pmos, width, vdd)
            + device_capacitance(table, "PMOS_CDD", inverter.pmos, width, 0.0))
    return vdd * (nmos + pmos) / 2


def switch_charge(gate, inverter, table, node=None):
    """Coulombs a cycle that VDD gives one switch, its channel at node (mid-rail by default).

    The switch NMOS gate hangs on the clock pin, whose charge does not come
    from VDD. VDD charges the switch PMOS gate and the inverter output.
    """
    checked_gate(gate)
    if not isinstance(inverter, Inverter):
        raise gmid.GmidError(f"a clock inverter is a supply.Inverter, not {type(inverter).__name__} {inverter!r}")
    node = table.vdd / 2 if node is None else float(node)
    return switch_gate_charge(gate, table, node) + inverter_charge(inverter, table)


def switch_current(gate, inverter, table, frequency, node=None):
    """Mean VDD current of one switch clocked at frequency."""
    if not (isinstance(frequency, numbers.Real) and math.isfinite(frequency) and frequency > 0):
        raise gmid.GmidError(f"a clock frequency is a positive number of hertz, not {frequency!r}")
    return switch_charge(gate, inverter, table, node) * frequency
