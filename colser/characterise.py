"""Characteriser command."""

import sys

from colser.views.characterise import main

if __name__ == "__main__":
    sys.exit(main())
