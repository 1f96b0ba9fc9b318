# Test setup

import sys
from pathlib import Path

# import the package from this work tree, wherever pytest starts
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
