"""Starts of the lock bench"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "src"))

from murqo import lock  # noqa: E402

SEED = 20261225
COUNT = 8

# draw once with the fixed seed, the first start in phase
starts = lock.draw(COUNT, SEED)
lock.write_starts(HERE / "lock_starts.csv", starts, f"benches/lock_starts.py with seed {SEED}")
print(f"lock_starts: wrote {COUNT} starts to {HERE / 'lock_starts.csv'}")
