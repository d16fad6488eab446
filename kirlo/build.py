"""Build the views of catalogued cells: python -m kirlo.build gds|spice|lef OUTDIR [CELL ...]"""

import sys
from pathlib import Path

from kirlo import catalog
from kirlo.netlist import write_spice


def main(argv):
    if len(argv) < 2 or argv[0] not in ("gds", "spice", "lef"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    view, out = argv[0], Path(argv[1])
    names = argv[2:] or list(catalog.CELLS)
    unknown = [n for n in names if n not in catalog.CELLS]
    if unknown:
        print(f"unknown cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        if view == "gds":
            cv, _ = catalog.layout(name)
            cv.write(out / f"{name}.gds")
        elif view == "spice":
            _, route = write_spice(catalog.circuit(name), out / f"{name}.spice")
            print(f"{name}: netlist through {route}")
        else:
            from kirlo.views.lef import write_lef
            cv, ports = catalog.layout(name)
            write_lef(cv, ports, out / f"{name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
