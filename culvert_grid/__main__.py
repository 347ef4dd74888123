import sys

from culvert_grid.build import main

sys.exit(main())
