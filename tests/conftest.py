# Test setup

import sys
from pathlib import Path

# Put the checkout first on the path so that plain pytest, run from any
# directory, imports this tree's lisle package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
