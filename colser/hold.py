"""Hold bench command."""

import sys

from colser.benches.hold import main

if __name__ == "__main__":
    sys.exit(main())
