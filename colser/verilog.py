"""Verilog writer command."""

import sys

from colser.views.verilog import main

if __name__ == "__main__":
    sys.exit(main())
