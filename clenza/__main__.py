import sys

from clenza.cli import main

sys.exit(main())
