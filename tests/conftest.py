"""Test set-up"""

import sys
from pathlib import Path

# Import the package from this tree, because an editable install may point at another checkout
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
