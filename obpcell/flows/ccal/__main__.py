import sys

from obpcell.flows.ccal.run import main

sys.exit(main())
