"""Bank bench: small-signal overlap of neighbouring coarse codes inside the band, both ranges."""

import json

from benches.runner import main, resonance, simulate
from benches.smallsignal import RANGES, SPANS, least_overlap, span_jobs


def bench(where):
    results = simulate(span_jobs(), where)
    carriers = {code: resonance(f, values)[0] for code, (f, values) in zip(SPANS, results)}
    overlap = {name: least_overlap(carriers, name) for name in RANGES}
    record = {"overlap_mhz": {name: {f"{upper} {lower}": gap / 1e6 for (upper, lower), gap in gaps.items()}
                              for name, (_, gaps) in overlap.items()},
              "carriers_ghz": {f"{name} {coarse} {fine}": value / 1e9 for (name, coarse, fine), value in carriers.items()}}
    (where.folder / "bank.json").write_text(json.dumps(record, indent=1))
    return {"overlap_mhz": min(least for least, _ in overlap.values()) / 1e6}


if __name__ == "__main__":
    main(bench)
