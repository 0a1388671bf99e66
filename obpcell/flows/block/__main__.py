import sys

from obpcell.flows.block.run import main

sys.exit(main())
