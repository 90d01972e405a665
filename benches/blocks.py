#!/usr/bin/env python3
# Blocks bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import blocks  # noqa: E402

sys.exit(blocks.main())
