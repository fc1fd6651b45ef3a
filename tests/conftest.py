import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# the model is a package at the root, the report and conversion scripts are plain modules
for folder in (ROOT, ROOT / "scripts"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
