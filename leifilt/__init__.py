"""leifilt's Python: the design constants, the ladder design, the bench measurements, the
generators, the documents and plots, and the layout helpers and checks."""

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent      # the project's root
