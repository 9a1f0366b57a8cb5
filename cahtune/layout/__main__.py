"""Draw every cell of the library at its signed-off size: python3 -m cahtune.layout [CELL ...]."""

import argparse
import sys

from cahtune.sizing import read_plan

from . import branch, cmim_array, cmim_unit, diffpair, inv_buf, latch6, magic, mirror, nsw, rbias, tunebank

CELLS = {
    "nsw": lambda: [nsw.build("nsw", fingers=10, width=10.0)],
    "cmim_unit": lambda: [cmim_unit.build(10.0)],
    "cmim_array": lambda: cmim_array.build(10.0, lsb_units=1),
    "rbias": lambda: [rbias.build(5000.0, width=0.5)],
    "branch_var": lambda: branch.cells("branch_var", branch.sizes_for(read_plan(), "var")),
    "branch_par": lambda: branch.cells("branch_par", branch.sizes_for(read_plan(), "par")),
    "inv_buf": inv_buf.cells,
    "inv_buf_4": lambda: inv_buf.cells("inv_buf_4"),
    "inv_buf_2": lambda: inv_buf.cells("inv_buf_2"),
    "inv_buf_1": lambda: inv_buf.cells("inv_buf_1"),
    "latch6": latch6.cells,
    "mirror": mirror.cells,
    "diffpair": diffpair.cells,
    "tunebank": tunebank.cells,
}
# cells handed over as blocks, with a LEF view
LEF = {"tunebank"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the cahtune cells with Magic")
    parser.add_argument("cells", nargs="*", help=f"cells to draw (default: all of {', '.join(CELLS)})")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")
    for name in args.cells or CELLS:
        try:
            print(magic.run(CELLS[name](), args.build, lef=name in LEF))
        except magic.LayoutError as error:
            print(f"layout of {name} failed: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
