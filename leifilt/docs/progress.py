"""Run a command, pass its output through, and print a progress line every 30 s while it runs.

    python3 -m leifilt.docs.progress COMMAND [ARG ...]

The exit status is the command's.  Used by `make main`, whose simulation prints nothing for
minutes at a time.
"""

import subprocess
import sys
import threading
import time


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: progress.py COMMAND [ARG ...]")
    start = time.monotonic()
    proc = subprocess.Popen(sys.argv[1:])
    done = threading.Event()

    def beat():
        while not done.wait(30):
            print(f"[progress] {sys.argv[1]} {sys.argv[2] if len(sys.argv) > 2 else ''} running, "
                  f"{time.monotonic() - start:.0f} s", flush=True)

    threading.Thread(target=beat, daemon=True).start()
    code = proc.wait()
    done.set()
    print(f"[progress] done in {time.monotonic() - start:.0f} s, exit {code}", flush=True)
    sys.exit(code)


if __name__ == "__main__":
    main()
