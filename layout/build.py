import sys
from pathlib import Path

import gdstk

from cds_stage import cds_stage
from column_bias import column_bias
from memory_bank import memory_bank
from passive_amp import passive_amp
from pixel_core import pixel_core

CELLS = (passive_amp, cds_stage, memory_bank, pixel_core, column_bias)


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    for build in CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(build())
        library.write_gds(out / f"{build.__name__}.gds")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
