import sys

from anpitch.cli import main

sys.exit(main())
