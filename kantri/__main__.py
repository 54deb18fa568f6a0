# ------------------------------------------------------------------
# __main__.py : entry point of python -m kantri
# ------------------------------------------------------------------

import sys

from kantri.cli import main

sys.exit(main())
