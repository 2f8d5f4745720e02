"""THD of the filter output and of the held samples"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure

# one period of 1 kHz, 64 samples
# Start the record at 40 ADC periods (0.625 ms). At ss_cold and code 15 the start of the tone still
# moved the figure by 3 dB at 0.4 ms, and its share falls by about 14 dB every 0.1 ms.
START, COUNT, CYCLES = 40 * measure.PERIOD, 64, 1
# A failed operating point silently becomes a transient one, so OUT at time zero must lie this close
# to its mean over the record.
START_OFFSET = 10e-3


def main(folder):
    time, (output, held) = measure.read_wrdata(folder / "thd.dat", 2)
    tracked = measure.sample(time, output, measure.track_ends(START, COUNT))
    samples = measure.sample(time, held, measure.hold_ends(START, COUNT))

    # check that the run started from the filter's operating point
    offset = abs(output[0] - tracked.mean())
    if offset > START_OFFSET:
        raise measure.MeasureError(f"OUT starts {offset * 1e3:.1f} mV away from its mean over the record, "
                                   f"so the run did not start from the operating point")

    print(f"output {measure.amplitudes(tracked)[CYCLES]:.4f} V peak at 1 kHz", file=sys.stderr)
    print(f"thd_dbc = {measure.thd_dbc(tracked, CYCLES):.2f}")
    print(f"thd_held_dbc = {measure.thd_dbc(samples, CYCLES):.2f}")


if __name__ == "__main__":
    measure.run_post("thd", main)
