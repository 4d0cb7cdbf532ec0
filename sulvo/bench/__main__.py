# ==========================================================================
# bench/__main__.py  python -m sulvo.bench
# ==========================================================================

import sys

from sulvo.bench.figures import main

sys.exit(main())
