"""The $SIGNOFF_* variables that benches/loop.py reads at import (and with it the benches that import
it: model, osc), set for the tests where no signoff run has set them: the test netlist
tests/cases/model_cells.spice as header and netlist, a temporary folder, the typical supplies. Every
test module that imports those benches calls set_placeholders() first, so the placeholders are the
same whichever module imports the benches first."""

import os
import pathlib
import tempfile

CELLS = pathlib.Path(__file__).resolve().parent / "cases" / "model_cells.spice"
PLACEHOLDERS = {"SIGNOFF_HEADER": str(CELLS), "SIGNOFF_NETLIST": str(CELLS),
                "SIGNOFF_DIR": tempfile.gettempdir(), "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}


def set_placeholders():
    """Each variable not set already takes its placeholder."""
    for key, value in PLACEHOLDERS.items():
        os.environ.setdefault(key, value)
