#!/usr/bin/env python3
# Lane bench

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import blocks, lane  # noqa: E402


def main():
    try:
        figures, codes = blocks.measure()
        blocks.report(figures)
        blocks.say(f"lane with codes {codes}, {lane.WORDS} words of PRBS7")
        result = lane.run(codes, figures["tx_latency_ps"])
    except Exception as error:
        print(f"lane: failed: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


sys.exit(main())
