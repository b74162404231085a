"""Cell generator command."""

import sys

from colser.layout.generate import main

if __name__ == "__main__":
    sys.exit(main())
