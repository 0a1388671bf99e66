import sys

from obpcell.flows.gcd.run import main

sys.exit(main())
