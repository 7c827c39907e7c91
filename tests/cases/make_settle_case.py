"""Writes a settle record of integrator 1 as a step-fit case: the last phase 2 of the record on
the fit's 0.1 ns grid, from 0 to 250 ns, with its start and final values in the first line.

    python3 tests/cases/make_settle_case.py RECORD VDD OUT "what the record is"

RECORD is a settle_pos.txt or settle_neg.txt that `signoff sim signoff/dsm.toml settle` wrote."""
import sys
from pathlib import Path

from dsm import stepfit

LENGTH_NS = 250.0


def main(record_path, vdd, out, source):
    record = stepfit.record_from(Path(record_path), float(vdd))
    inside = record.time_ns <= LENGTH_NS + stepfit.GRID_NS / 2
    lines = [f"# start {record.start:.9g} final {record.final:.9g} ; written by "
             f"tests/cases/make_settle_case.py from {source}", "time_ns output"]
    lines += [f"{t:.1f} {v:.9g}" for t, v in zip(record.time_ns[inside], record.output[inside])]
    Path(out).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:5])
