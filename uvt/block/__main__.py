"""`python3 -m uvt.block`: see run.py."""
import sys

from .run import main

sys.exit(main())
