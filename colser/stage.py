"""Timed build stage."""

import os
import resource
import subprocess
import sys
import time


def main(argv):
    if "--" not in argv or argv.index("--") != 1:
        print("usage: python -m colser.stage NAME -- COMMAND ...", file=sys.stderr)
        return 2
    name, command = argv[0], argv[2:]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    code = subprocess.call(command)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    line = f"stage {name}: wall {wall / 60:.2f} min, CPU {cpu / 60:.2f} min, exit {code}"
    print(line, flush=True)
    log = os.environ.get("COLSER_STAGE_LOG")
    if log:
        with open(log, "a") as handle:
            handle.write(line + "\n")
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
