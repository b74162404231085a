"""DRC deck comparison command."""

import sys

from colser.layout.deck import main

if __name__ == "__main__":
    sys.exit(main())
