"""python -m siksize"""

import sys

from siksize.cli import main

sys.exit(main())
