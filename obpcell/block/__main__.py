import sys

from obpcell.block.run import main

sys.exit(main())
