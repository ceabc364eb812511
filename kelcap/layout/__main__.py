import argparse
import sys

from .. import cells
from . import LayoutError, describe, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelcap layout")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS), help="cell names, or TOML descriptions")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            print(write(describe(name), args.out))
    except LayoutError as error:
        sys.exit(f"kelcap layout: {error}")


if __name__ == "__main__":
    main()
