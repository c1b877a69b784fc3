"""Bank bench: small-signal overlap of neighbouring coarse codes inside the band, both ranges."""

import json

from benches.runner import main, resonance, simulate
from benches.smallsignal import SPANS, bank_overlap, span_jobs


def bench(where):
    results = simulate(span_jobs(), where)
    carriers = {code: resonance(f, values)[0] for code, (f, values) in zip(SPANS, results)}
    least, gaps = bank_overlap(carriers)
    record = {"overlap_mhz": gaps,
              "carriers_ghz": {f"{name} {coarse} {fine}": value / 1e9 for (name, coarse, fine), value in carriers.items()}}
    (where.folder / "bank.json").write_text(json.dumps(record, indent=1))
    return {"overlap_mhz": least}


if __name__ == "__main__":
    main(bench)
