"""Shared by the sleep benches' post tests: write a synthetic wrdata record and run a post on it."""


def write_record(path, t_seconds, cols, garble_line=None):
    """An ngspice wrdata table (time, then cols in order); garble_line spoils that data line."""
    lines = ["time " + " ".join(cols)]
    lines += [" ".join(f"{a:.14g}" for a in row) for row in zip(t_seconds, *cols.values())]
    if garble_line is not None:
        lines[garble_line] = lines[garble_line].replace(" ", " x ", 1)
    path.write_text("\n".join(lines) + "\n")


def run_post(post, tmp_path, monkeypatch, capsys, vdd, vddl):
    """post.main() in tmp_path with signoff's environment; its printed figures as {name: float}."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_VDDL", str(vddl))
    post.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {k: float(v) for k, v in out.items()}
