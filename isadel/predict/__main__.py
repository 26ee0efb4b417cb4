"""isadel predict through python -m"""

import sys

from ..cli import main

if __name__ == "__main__":
    sys.exit(main(["predict", *sys.argv[1:]]))
