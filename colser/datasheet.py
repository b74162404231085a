"""Datasheet writer command."""

import sys

from colser.views.datasheet import main

if __name__ == "__main__":
    sys.exit(main())
