import sys

from obpcell.flows.synth.run import main

sys.exit(main())
