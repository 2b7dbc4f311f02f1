import sys
from pathlib import Path

# the package lives in the project's root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
