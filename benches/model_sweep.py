"""Model sweep bench: the model built at this corner against transistor carriers and power at three codes a range."""

import sys

from benches import model_blocks
from benches.runner import BenchError, main
from intank import model

STOP = 60e-9
CODES = [(name, coarse, 16) for name in model_blocks.RANGES for coarse in (0, 7, 15)]


def bench(where):
    try:
        data = model_blocks.parameters(where)
        built = model.load(data)
        rows = model_blocks.compared(where, built, {}, CODES, STOP, "sweep")
        figures = model_blocks.figures(rows, where, "model_sweep")
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from error
    print(f"model built at {data['corner']}: vdd {data['vdd']:g} V, {data['temp']:g} C", file=sys.stderr)
    carriers = {f"f_{name}_c{coarse}_ghz": rows[(name, coarse, fine)]["transient_hz"] / 1e9
                for name, coarse, fine in CODES if rows[(name, coarse, fine)]["transient_hz"] is not None}
    return {**figures, **carriers}


if __name__ == "__main__":
    main(bench)
