import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tinshade.startup import final_mean, period_means, read_wrdata, settle_time, startup  # noqa: E402

# The held run is started near the operating point by .ic, without help from the start-up
# circuit, so its final current is the one the loop must reach. A ramp run that settles
# anywhere else (the zero-current state) reads nan.
TOLERANCE = 0.03

# NBIAS is judged on conversion means, because the tail kicks it in one period of twenty.
CONVERSION = 200e-9
NBIAS_BAND = 1.5e-3

folder = Path(os.environ["SIGNOFF_DIR"])
ramp = read_wrdata(folder / "startup_ramp.txt")
held = read_wrdata(folder / "startup_held.txt")
result = startup(ramp, held, tolerance=TOLERANCE)

ends, means = period_means(*read_wrdata(folder / "startup_ramp.txt", column=2), CONVERSION)
nbias = final_mean(ends, means, 2 * CONVERSION)
nbias_time = settle_time(ends, means, 1e-6, nbias, NBIAS_BAND / nbias)

print(f"final_ua = {result['final'] * 1e6:.4f}")
print(f"reference_ua = {result['reference'] * 1e6:.4f}")
print(f"nbias_v = {nbias:.4f}")
print(f"nbias_time_ns = {nbias_time * 1e9:.0f}")
print(f"time_ns = {result['time_ns']:.1f}")
