"""Upset bench command."""

import sys

from colser.benches.upset import main

if __name__ == "__main__":
    sys.exit(main())
