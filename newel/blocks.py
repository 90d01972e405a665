# Block measurements at one corner

import sys
from concurrent.futures import ThreadPoolExecutor

from . import lane, spice


def say(text):
    print(f"blocks: {text}", flush=True)


def group_channel():
    from . import measure_channel
    return measure_channel.channel_loss()


def group_transmitter():
    from . import measure_tx
    figures = measure_tx.driver_calibration()
    figures.update(measure_tx.serializer_check())
    return figures


def group_receiver():
    from . import measure_rx
    figures = measure_rx.odt_calibration()
    figures.update({key: value for key, value in measure_rx.vref_dac().items() if not callable(value)})
    figures.update(measure_rx.input_switch())
    figures.update(measure_rx.pad_capacitance())
    return figures


def group_slicer():
    from . import measure_slicer
    figures = measure_slicer.slicer_trim()
    figures.update(measure_slicer.deserializer_check())
    return figures


def group_strobe():
    from . import measure_dqs
    figures = measure_dqs.delay_line_table()
    figures.update(measure_dqs.strobe_path_delay())
    return figures


GROUPS = [group_channel, group_transmitter, group_receiver, group_slicer, group_strobe]


def measure():
    """Every block at the corner, the codes the bench searches find, and the path delays."""
    corner = spice.corner()
    say(f"corner {corner['name']}, {corner['vdd']} V, {corner['temp']:g} C")
    with ThreadPoolExecutor(len(GROUPS)) as pool:
        futures = [pool.submit(group) for group in GROUPS]
        figures = {}
        for future in futures:
            figures.update(future.result())

    # Netlist of the delay line: its schematic until a layout is drawn
    figures["dqs_delay_line_extracted"] = spice.is_extracted("dqs_delay_line")
    say("delay line simulated from " + ("its extracted layout" if figures["dqs_delay_line_extracted"] else "its schematic"))

    # Vref at the middle of the pad's DC levels
    from . import measure_rx
    vdd = corner["vdd"]
    low = vdd * figures["driver_pulldown_ohm"] / (figures["driver_pulldown_ohm"] + figures["odt_ohm"])
    middle = (low + vdd) / 2
    figures["vref_code"] = measure_rx.vref_code_for(middle)
    say(f"pad levels {low:.3f} V and {vdd:.3f} V, Vref code {figures['vref_code']} for {middle:.3f} V")

    codes = {"driver_code_pu": int(figures["driver_code_pu"]), "driver_code_pd": int(figures["driver_code_pd"]),
             "odt_code": int(figures["odt_code"]), "vref_code": int(figures["vref_code"]),
             "trim_code": int(figures["slicer_trim_code"]), "dqs_code": 0}

    # Strobe code from the measured path delays
    say("path delays through the lane at delay code 0")
    paths = lane.path_delays(codes)
    figures.update(paths)
    code, target = lane.dqs_code(figures["dqs_delay_ps"], paths["strobe_skew_ps"])
    codes["dqs_code"] = code
    figures["dqs_code"] = code
    say(f"strobe skew {paths['strobe_skew_ps']:.1f} ps at the slicers, {target:.1f} ps added by code {code}")
    return figures, codes


def report(figures):
    """Print figures as name = value, and the delay table as text."""
    delays = figures.get("dqs_delay_ps")
    skews = figures.get("dqs_rise_minus_fall_ps")
    if delays is not None and skews is not None:
        say("code  delay_ps  rise-fall_ps")
        for code, (delay, skew) in enumerate(zip(delays, skews)):
            say(f"{code:4d}  {delay:8.1f}  {skew:8.1f}")
        figures["dqs_rise_minus_fall_worst_ps"] = max(skews, key=abs)
        say(f"delay range {figures['dqs_delay_range_ps']:.0f} ps against the 1000 ps design target")
    for name, value in sorted(figures.items()):
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        figures, _ = measure()
    except Exception as error:
        print(f"blocks: failed: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures)
    return 0
