import sys

from .characteriser import main

sys.exit(main())
