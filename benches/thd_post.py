"""THD of the filter output and of the held samples"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure

# one period of 1 kHz, 64 samples
# Settle for 1 ms, because at ss_cold and code 15 the start of the tone still showed at -69 dBc after 0.5 ms.
START, COUNT, CYCLES = 1.0e-3, 64, 1


def main(folder):
    time, (output, held) = measure.read_wrdata(folder / "thd.dat", 2)
    tracked = measure.sample(time, output, measure.track_ends(START, COUNT))
    samples = measure.sample(time, held, measure.hold_ends(START, COUNT))
    print(f"output {measure.amplitudes(tracked)[CYCLES]:.4f} V peak at 1 kHz", file=sys.stderr)
    print(f"thd_dbc = {measure.thd_dbc(tracked, CYCLES):.2f}")
    print(f"thd_held_dbc = {measure.thd_dbc(samples, CYCLES):.2f}")


if __name__ == "__main__":
    measure.run_post("thd", main)
