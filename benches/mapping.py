#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zirc import mapping

if __name__ == "__main__":
    sys.exit(mapping.main(sys.argv[1:]))
