"""misgm as a module"""

import sys

from .cli import main

sys.exit(main())
