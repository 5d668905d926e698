# ==============================================================================
# __main__.py    Entry point for python3 -m mikbody
# ==============================================================================

import sys

from mikbody.cli import main

sys.exit(main())
