#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zirc import figures

if __name__ == "__main__":
    sys.exit(figures.emit(figures.cells, sys.argv[1], os.environ.get("SIGNOFF_CORNER") or sys.argv[2]))
