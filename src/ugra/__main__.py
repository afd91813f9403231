"""ugra as a module"""

import sys

from ugra.cli import main

sys.exit(main())
