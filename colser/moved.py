"""Moved shapes command."""

import sys

from colser.layout.moved import main

if __name__ == "__main__":
    sys.exit(main())
