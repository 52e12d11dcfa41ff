import sys
from pathlib import Path

# The study is a script beside this folder and imports kit from sim/lpf.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "lpf"))
