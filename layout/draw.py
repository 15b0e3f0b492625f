# SAVIR drawn cells

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import draw_core  # noqa: E402
from startup import draw_startup  # noqa: E402
from cascode_bias import draw_cascode_bias  # noqa: E402
from pd import draw_pd  # noqa: E402
from bank import draw_bank  # noqa: E402
import top  # noqa: E402

OUTPUT = os.path.join("build", "gds")
CELLS = [("savir_core", draw_core), ("savir_startup", draw_startup),
         ("savir_cascode_bias", draw_cascode_bias), ("savir_pd", draw_pd), ("savir_bank", draw_bank)]


def main():
    os.makedirs(OUTPUT, exist_ok=True)

    # write each cell to its own flat GDS, from a layout of its own so cell names can't clash
    for name, draw in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        cell.flatten(-1, True)
        path = os.path.join(OUTPUT, f"{name}.gds")
        cell.write(path)
        box = cell.dbbox()
        print(f"draw.py: wrote {path}, {box.width():.2f} x {box.height():.2f} um")

    # the macro reads its leaves back from their GDS files
    top.main()


if __name__ == "__main__":
    main()
