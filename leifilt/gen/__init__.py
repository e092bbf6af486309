"""The generators of committed files (each output says in its first lines that it is generated, and by what)."""
