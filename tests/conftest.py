import sys
from pathlib import Path

# The tools import their shared module as scripts do, from their own folder
sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
