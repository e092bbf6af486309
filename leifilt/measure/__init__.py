"""The benches' measurements: post scripts and command benches (run as python3 -m leifilt.measure.NAME from the project's root)."""
