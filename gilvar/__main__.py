import sys

from gilvar.cli import main

sys.exit(main())
