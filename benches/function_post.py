"""Alias rejection from the held samples of the function bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure

# record of the last millisecond: 64 samples, one period of 1 kHz
START, COUNT = 1.0e-3, 64
TONE, INTERFERER = 1e3, 40e3


def main(folder):
    time, (_, held) = measure.read_wrdata(folder / "function.dat", 2)
    samples = measure.sample(time, held, measure.hold_ends(START, COUNT))
    wanted = measure.alias_bin(TONE, measure.SAMPLE_RATE, COUNT)
    alias = measure.alias_bin(INTERFERER, measure.SAMPLE_RATE, COUNT)
    print(f"tone in bin {wanted}, 40 kHz alias in bin {alias}", file=sys.stderr)
    print(f"alias_rejection_db = {measure.tone_ratio_db(samples, wanted, alias):.3f}")


if __name__ == "__main__":
    measure.run_post("function", main)
