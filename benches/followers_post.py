import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ascura.measure import overshoot_pct, read_vectors

# follower or buffer, node, step time, end of its window
FOLLOWERS = [
    ("sf1", "v(sf)", 40e-9, 140e-9),
    ("cds", "v(xcds.fo)", 40e-9, 140e-9),
    ("write", "v(xmem.wf)", 40e-9, 140e-9),
    ("read", "v(col)", 200e-9, 290e-9),
    ("vpre", "v(vpre)", 300e-9, 450e-9),
]

vectors = read_vectors(Path(os.environ["SIGNOFF_DIR"]) / "followers.txt", [node for _, node, _, _ in FOLLOWERS])
time = vectors["time"]
worst = 0.0
for name, node, step_at, end in FOLLOWERS:
    window = (time >= step_at - 30e-9) & (time <= end)
    overshoot = overshoot_pct(time[window], vectors[node][window], step_at)
    print(f"overshoot_{name}_pct = {overshoot:.4g}")
    worst = max(worst, overshoot)
print(f"overshoot_pct = {worst:.4g}")
