"""The kelcap command: one subcommand a flow step."""

import importlib
import sys

STEPS = {
    "netlist": "kelcap.netlist",
    "layout": "kelcap.layout",
    "headroom": "kelcap.headroom",
    "tables": "kelcap.gmid",
    "switches": "kelcap.switches",
    "devices": "kelcap.devices",
    "ports": "kelcap.ports",
    "model": "kelcap.modulator",
    "size": "kelcap.sizing.__main__",
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in STEPS:
        print(f"usage: kelcap {{{','.join(STEPS)}}} [options]", file=sys.stderr)
        return 2
    module = importlib.import_module(STEPS[argv[0]])
    return module.main(argv[1:]) or 0


if __name__ == "__main__":
    sys.exit(main())
