"""leifilt's Python: the design constants, the ladder design, the bench measurements, the
generators, the documents and plots, and the layout helpers and checks."""
