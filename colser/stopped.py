"""Stopped-clock bench command."""

import sys

from colser.benches.stopped import main

if __name__ == "__main__":
    sys.exit(main())
