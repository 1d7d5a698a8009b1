import json
import os
import shutil
import sys
import tempfile

# KIT LIBRARY
# the PCell library registers itself with KLayout on import, so it is loaded from the kit's own
# python folders and must run under the KLayout Python ($PYTHON_EXE)
TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(TECH, "python"),
                os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

# The kit's library writes each preprocessed PCell module to the temporary folder under a fixed
# name and deletes it after import, so two layout builds at once break each other. Every run
# gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcell_")

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(argv):
    kind, parameters, path = argv[1], json.loads(argv[2]), argv[3]
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(kind, "SG13_dev", parameters)
    if device is None:
        print(f"pcell: SG13_dev has no {kind}", file=sys.stderr)
        return 1

    top = layout.create_cell("device")
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    return 0


if __name__ == "__main__":
    try:
        status = main(sys.argv)
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    sys.exit(status)
