import os
import sys

# KLayout's own Python ignores PYTHONPATH, so the package is found from here
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from gilvar.cli import build  # noqa: E402

if build(globals().get("out", "build")):
    sys.exit(1)
