import sys
from pathlib import Path

# The script is beside this folder, not in a package.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
