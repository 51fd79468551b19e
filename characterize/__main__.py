import sys

from characterize.cli import main

sys.exit(main())
