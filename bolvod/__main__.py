import sys

from bolvod.cli import main

sys.exit(main())
