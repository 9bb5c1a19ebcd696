# Test setup

import sys
from pathlib import Path

# put the checkout on the path so that a bare pytest finds the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
