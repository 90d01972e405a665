#!/usr/bin/env python3
# Delay line range over the coarse taps

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from newel import measure_dqs, spice  # noqa: E402


def main():
    vdd = measure_dqs.supply()

    # Every tap at fine code 0, then the last code, so each step stays well inside half a period
    codes = [tap * measure_dqs.FINE_CODES for tap in range(measure_dqs.COARSE_TAPS)] + [measure_dqs.CODES - 1]
    measure_dqs.say(f"delay line at {spice.corner()['name']}, {len(codes)} codes from {codes[0]} to {codes[-1]}")
    try:
        # Stop before simulating when the netlist cannot be read back
        netlist = Path(os.environ.get("SIGNOFF_NETLIST") or spice.SPICE / "dqs_delay_line.spice")
        missing = measure_dqs.missing_line_nets(netlist.read_text())
        if missing:
            raise ValueError(f"{netlist} names no net {', '.join(missing[:4])}"
                             f"{' and more' if len(missing) > 4 else ''} in dqs_delay_line, so no code can be read back")
        (name, title, body, need), codes = measure_dqs.codes_job("dqs_range", "DQS delay line, taps and last code", codes)

        # The tree root buffer loads the line; this configuration holds the line alone
        job = (name, title, f".include {spice.SPICE / 'dqs_tree_buffer.spice'}\n{body}", need)
        figures = spice.simulate_many([job], workers=1)[0]
        rise, fall = measure_dqs.deck_delays(figures, codes, vdd)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"delay line: {error}", file=sys.stderr)
        return 1

    # Codes read back from the selects and unit lines at each edge, so both ends are proved
    print(f"dqs_delay_codes_read = {len(rise)}")
    print(f"dqs_delay_code0_rise_ps = {rise[0]:.2f}")
    print(f"dqs_delay_code0_fall_ps = {fall[0]:.2f}")
    print(f"dqs_delay_range_ps = {min(rise[-1] - rise[0], fall[-1] - fall[0]):.2f}")
    print(f"dqs_delay_line_extracted = {spice.is_extracted('dqs_delay_line')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
