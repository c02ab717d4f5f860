#!/usr/bin/env python3
# Kit PCell library

import os
import sys
from pathlib import Path


def kit_library():
    """Register the kit's PCells and return klayout.db and the SG13_dev library."""
    if "PDK_ROOT" not in os.environ:
        sys.exit("layout: PDK_ROOT is not set, so the kit's PCells can't be found")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    return db, db.Library.library_by_name("SG13_dev")
