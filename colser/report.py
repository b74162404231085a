"""Layout report command."""

import sys

from colser.layout.generate import report_main

if __name__ == "__main__":
    sys.exit(report_main())
