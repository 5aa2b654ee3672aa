import sys
from pathlib import Path

root = Path(__file__).resolve().parents[1]

# The root goes first, so the package model wins over the bench benches/model.py.
sys.path.insert(0, str(root / "benches"))
sys.path.insert(0, str(root))

# Bind the package now, before a bench module puts benches/ ahead of the root.
import model  # noqa: E402,F401
