"""Two-node study command."""

import sys

from colser.benches.upset2 import main

if __name__ == "__main__":
    sys.exit(main())
