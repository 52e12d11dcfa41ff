import sys
from pathlib import Path

# The post scripts are beside this folder, not in a package.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
