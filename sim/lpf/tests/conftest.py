import sys
from pathlib import Path

# The studies are scripts beside this folder, not a package.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
