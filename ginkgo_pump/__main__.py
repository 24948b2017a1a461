"""Entry for python -m ginkgo_pump"""

import sys

from ginkgo_pump.cli import main

sys.exit(main())
