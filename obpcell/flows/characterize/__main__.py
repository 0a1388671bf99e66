import sys

from obpcell.flows.characterize.run import main

sys.exit(main())
