import sys
from pathlib import Path

import gdstk

from cds_stage import cds_stage
from column_bias import column_bias
from memory_bank import memory_bank
from passive_amp import passive_amp
from pixel import lef, pixel, pixel_column3
from pixel_core import pixel_core

CELLS = (passive_amp, cds_stage, memory_bank, pixel_core, column_bias, pixel_column3)


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    for build in CELLS:
        write(build(), out / f"{build.__name__}.gds")

    # the pixel with its LEF, from one drawing
    pins = []
    cell = pixel(pins)
    write(cell, out / "pixel.gds")
    lefs = out.parent / "lef"
    lefs.mkdir(parents=True, exist_ok=True)
    (lefs / "pixel.lef").write_text(lef(cell, pins))


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
