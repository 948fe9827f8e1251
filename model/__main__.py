"""python3 -m model BLOCKS.json [...]: the model's rows (model/rows.py)."""
import sys

from .rows import main

sys.exit(main())
