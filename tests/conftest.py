import sys
from pathlib import Path

# PROJECT ROOT ON THE PATH
# Plain `pytest` puts only tests/ on sys.path, so the packages at the root would not import.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
