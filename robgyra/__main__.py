"""robgyra as a module"""

import sys

from robgyra.cli import main

sys.exit(main())
