"""Skew comparison command."""

import sys

from colser.benches.skew import main

if __name__ == "__main__":
    sys.exit(main())
