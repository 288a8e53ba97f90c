"""python -m yocin: the command line (run from the project root with PYTHONPATH=src)."""

import sys

from yocin.cli import main

sys.exit(main())
