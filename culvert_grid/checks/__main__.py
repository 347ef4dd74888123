import sys

from culvert_grid.checks.cli import main

sys.exit(main())
