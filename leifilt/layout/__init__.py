"""Layout helpers (the kit's layers, a drawer over klayout.db and the kit's PCells) and the checks
and figures read off the drawn layouts."""
