"""Settled-data timing command."""

import sys

from colser.benches.settled import main

if __name__ == "__main__":
    sys.exit(main())
