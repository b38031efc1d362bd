import sys
from pathlib import Path

# the bench scripts are imported by their file names
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
