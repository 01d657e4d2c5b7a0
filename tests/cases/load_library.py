# Load the GlideRamp library in KLayout and place pfal_buf
import os
import sys

sys.path.insert(0, os.environ["GLIDERAMP_ROOT"])

import klayout.db as db

from glideramp.library import LIBRARY, register

library = register()
print("library", library.name(), "cells", " ".join(library.layout().pcell_names()))
layout = db.Layout()
layout.technology_name = library.technology
cell = layout.create_cell("pfal_buf", LIBRARY, {})
print("placed", cell.name, cell.bbox())
