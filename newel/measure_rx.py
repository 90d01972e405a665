# Receiver front end measurements

import math
import threading

from newel.spice import SimulationError, corner, simulate

CODES = 64
VREF_RESET_CODE = 21
ODT_LEG_TARGET_OHM = 240.0
SLICER_LOAD_FF = 15
# The switch and slicer load is fitted where the strobe's fundamental sits, with the pad at the
# lane's Vref, where the DQ crossings are timed
SWITCH_LOAD_HZ = 1e9
SWITCH_LOAD_VREF = 0.708

_vref_tables = {}
_leg_tables = {}
_leg_lock = threading.Lock()
ODT_LEGS = 5


def report(text):
    print(f"rx: {text}", flush=True)


def bits(code):
    return [(code >> k) & 1 for k in range(5, -1, -1)]


def code_sources(prefix, code, vdd):
    """DC sources for code bits 5..0 on nets prefix5..prefix0, each through 100 ohm."""
    lines = []
    for k, bit in zip(range(5, -1, -1), bits(code)):
        lines.append(f"v{prefix}{k} {prefix}{k}_source 0 {bit * vdd}")
        lines.append(f"r{prefix}{k} {prefix}{k}_source {prefix}{k} 100")
    return lines


def leg_table():
    """Resistance of one ODT leg (tx_pullup_leg) for every code at pad = VDDQ/2, kept for the corner."""
    key = tuple(sorted(corner().items()))
    with _leg_lock:
        if key not in _leg_tables:
            _leg_tables[key] = _leg_search()
        return dict(_leg_tables[key])


def _leg_search():
    vdd = corner()["vdd"]
    lines = ["vvddq vddq 0 {vdd}", "von on 0 0", "voff off 0 {vdd}"]
    for code in range(CODES):
        gates = " ".join("on" if bit else "off" for bit in bits(code))
        lines.append(f"xleg{code} {gates} pad{code} vddq 0 tx_pullup_leg")
        lines.append(f"vpad{code} pad{code} 0 {{vdd/2}}")
    lines += [".control", "op"]
    for code in range(CODES):
        lines.append(f"let ohm = {vdd / 2} / i(vpad{code})")
        lines.append(f'echo "leg_ohm_{code} = $&ohm"')
    lines += ["quit", ".endc"]
    need = [f"leg_ohm_{code}" for code in range(CODES)]
    report(f"ODT leg search at {corner()['name']}, {CODES} codes")
    figures = simulate("odt_leg_search", "* ODT leg search", "\n".join(lines), need=need)
    table = {code: figures[f"leg_ohm_{code}"] for code in range(CODES)}
    if any(not ohm > 0 for ohm in table.values()):
        raise SimulationError("an ODT leg conducts the wrong way, see odt_leg_search")
    return table


def odt_code_for(ohm):
    """The code whose legs, all enabled, come nearest a whole termination of ohm."""
    table = leg_table()
    return min((key for key in table if key > 0), key=lambda key: abs(table[key] / ODT_LEGS - ohm))


def odt_calibration():
    """Pick the leg code nearest 240 ohm, then measure the whole ODT with it."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    table = leg_table()
    code = min((key for key in table if key > 0), key=lambda key: abs(table[key] - ODT_LEG_TARGET_OHM))
    report(f"ODT leg code {code} at {name} gives {table[code]:.1f} ohm")

    # Hold the pad at VDDQ/2, then raise en and time the current
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}"]
    lines += code_sources("code", code, vdd)
    lines += ["ven en_source 0 pulse(0 {vdd} 1n 60p 60p 20n 40n)",
              "ren en_source en 100",
              "xodt en code5 code4 code3 code2 code1 code0 pad vdd vddq 0 rx_odt",
              "vpad pad 0 {vdd/2}",
              ".control",
              "tran 10p 12n",
              "meas tran odt_current find i(vpad) at=11.9n",
              f"let ohm = {vdd / 2} / odt_current",
              'echo "odt_ohm = $&ohm"',
              "let ninety = 0.9 * odt_current",
              "meas tran odt_on_time when i(vpad)=$&ninety rise=1",
              "let enable_ns = (odt_on_time - 1.03e-9) * 1e9",
              'echo "odt_enable_ns = $&enable_ns"',
              "quit", ".endc"]
    report(f"ODT at {name}, code {code}, en step")
    figures = simulate("odt_whole", "* ODT with calibrated code", "\n".join(lines),
                       need=["odt_ohm", "odt_enable_ns"])
    return {"odt_code": code, "odt_leg_ohm": table[code], "odt_ohm": figures["odt_ohm"],
            "odt_enable_ns": figures["odt_enable_ns"]}


def vref_table():
    """Vref in volts for every code at the corner, one operating point a code."""
    name = corner()["name"]
    if name in _vref_tables:
        return _vref_tables[name]
    vdd = corner()["vdd"]
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}"]
    lines += code_sources("code", 0, vdd)
    lines += ["xdac code5 code4 code3 code2 code1 code0 vref vdd vddq 0 rx_vref_dac",
              f"cslicers vref 0 {SLICER_LOAD_FF}f",
              ".control"]
    for code in range(CODES):
        for k, bit in zip(range(5, -1, -1), bits(code)):
            lines.append(f"alter vcode{k} dc = {bit * vdd}")
        lines += ["op", "let volts = v(vref)", f'echo "vref_code_{code} = $&volts"']
    lines += ["let ladder = -i(vvddq)", 'echo "vref_ladder_current = $&ladder"', "quit", ".endc"]
    need = [f"vref_code_{code}" for code in range(CODES)] + ["vref_ladder_current"]
    report(f"Vref DAC at {name}, {CODES} codes")
    figures = simulate("vref_codes", "* Vref DAC codes", "\n".join(lines), need=need)
    table = [figures[f"vref_code_{code}"] for code in range(CODES)]
    _vref_tables[name] = table
    _vref_tables[name + "_ladder"] = figures["vref_ladder_current"]
    return table


def vref_code_for(volts):
    """The code whose Vref is nearest volts at the corner."""
    table = vref_table()
    return min(range(CODES), key=lambda code: abs(table[code] - volts))


def vref_dac():
    name = corner()["name"]
    vdd = corner()["vdd"]
    table = vref_table()
    steps = [high - low for low, high in zip(table, table[1:])]
    if min(steps) <= 0:
        raise SimulationError(f"Vref is not monotonic at {name}: smallest step {min(steps) * 1e3:.2f} mV")
    result = {
        "vref_code_reset": VREF_RESET_CODE,
        "vref_v_at_reset": table[VREF_RESET_CODE],
        "vref_pct_at_reset": 100 * table[VREF_RESET_CODE] / vdd,
        "vref_step_mv": 1e3 * max(steps),
        "vref_min_step_mv": 1e3 * min(steps),
        "vref_min_pct": 100 * table[0] / vdd,
        "vref_max_pct": 100 * table[-1] / vdd,
        "vref_ladder_ua": 1e6 * _vref_tables[name + "_ladder"],
    }
    result.update(vref_kickback())
    return result


def slicer_pair_run(mode):
    """Both slicers clocked at 1 GHz on in and vref, Vref at the reset code.

    The pad carries a 1010 pattern (mode "pattern"), sits at the Vref level (mode "level"),
    or idles at VDDQ while in is shorted to vref (mode "cal").
    """
    name = corner()["name"]
    vdd = corner()["vdd"]
    pad = {"pattern": f"pulse({vdd} 0.75 250p 60p 60p 440p 1n)",
           "level": f"{vref_table()[VREF_RESET_CODE]}",
           "cal": f"{vdd}"}[mode]
    lines = ["vvdd vdd 0 {vdd}", "vvddq vddq 0 {vdd}"]
    lines += code_sources("code", VREF_RESET_CODE, vdd)
    lines += code_sources("trim", 32, vdd)
    lines += ["xdac code5 code4 code3 code2 code1 code0 vref vdd vddq 0 rx_vref_dac",
              f"vpad pad_source 0 {pad}",
              "rpad pad_source pad 20",
              f"vcal cal_source 0 {vdd if mode == 'cal' else 0}",
              "rcal cal_source cal 100",
              "xswitch pad vref cal in vdd 0 rx_input_switch",
              "vclock clock_source 0 pulse(0 {vdd} 0 60p 60p 440p 1n)",
              "rclock clock_source clock 100",
              "vclockb clockb_source 0 pulse({vdd} 0 0 60p 60p 440p 1n)",
              "rclockb clockb_source clockb 100",
              "xrise in vref clock trim5 trim4 trim3 trim2 trim1 trim0 qrise qriseb vdd 0 rx_slicer",
              "xfall in vref clockb trim5 trim4 trim3 trim2 trim1 trim0 qfall qfallb vdd 0 rx_slicer",
              ".control",
              "tran 5p 12n",
              "meas tran vref_high max v(vref) from=10n to=12n",
              "meas tran vref_low min v(vref) from=10n to=12n",
              "meas tran rise_decision avg v(qrise) from=4n to=12n",
              "meas tran fall_decision avg v(qfall) from=4n to=12n",
              "let difference = v(in) - v(vref)",
              "meas tran rise_error avg difference from=11.03n to=11.13n",
              "meas tran fall_error avg difference from=11.53n to=11.63n",
              "let ripple = (vref_high - vref_low) * 1e3",
              'echo "vref_ripple_mv = $&ripple"',
              "quit", ".endc"]
    report(f"slicer pair on Vref at {name}, pad {mode}, 1 GHz")
    need = ["vref_ripple_mv", "rise_decision", "fall_decision", "rise_error", "fall_error"]
    figures = simulate(f"slicer_pair_{mode}", f"* Slicer pair on Vref, pad {mode}", "\n".join(lines), need=need)

    # Check that the slicers resolved the pattern, since a stuck slicer kicks less
    if mode == "pattern" and not (figures["rise_decision"] > 0.9 * vdd and figures["fall_decision"] < 0.1 * vdd):
        raise SimulationError(f"slicer pair at {name}: decisions do not follow the 1010 pattern")
    return figures


def vref_kickback():
    figures = slicer_pair_run("pattern")
    return {"vref_kickback_mv": figures["vref_ripple_mv"]}


def input_switch_dc():
    """Worst pass-gate resistance over the pad swing, and the cal short."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    points = [round(0.75 + 0.05 * index, 2) for index in range(int((vdd - 0.75) / 0.05 + 1e-9) + 1)]

    # Put 10 mV across the pass gate at each pad level
    lines = ["vvdd vdd 0 {vdd}", "vcal cal 0 0", "vvref vref 0 {0.708 * vdd}"]
    for index, volts in enumerate(points):
        lines += [f"vpad{index} pad{index} 0 {volts}",
                  f"vin{index} in{index} 0 {volts - 0.01}",
                  f"xswitch{index} pad{index} vref cal in{index} vdd 0 rx_input_switch"]

    # Put 10 mV across the cal short
    lines += ["vcalhigh calhigh 0 {vdd}",
              "vpadcal padcal 0 {vdd}",
              "vincal incal 0 {0.708 * vdd + 0.01}",
              "xswitchcal padcal vref calhigh incal vdd 0 rx_input_switch",
              ".control", "op"]
    for index, volts in enumerate(points):
        lines += [f"let ohm = -0.01 / i(vpad{index})", f'echo "switch_ohm_{index} = $&ohm"']
    lines += ["let calohm = -0.01 / i(vincal)", 'echo "input_switch_cal_ohm = $&calohm"',
              "let leak = abs(i(vpadcal)) * 1e9", 'echo "input_switch_off_leak_na = $&leak"',
              "quit", ".endc"]
    need = [f"switch_ohm_{index}" for index in range(len(points))] + ["input_switch_cal_ohm", "input_switch_off_leak_na"]
    report(f"input switch at {name}, {len(points)} pad levels")
    figures = simulate("input_switch_dc", "* Input switch resistance", "\n".join(lines), need=need)
    ohms = [figures[f"switch_ohm_{index}"] for index in range(len(points))]
    if any(not ohm > 0 for ohm in ohms):
        raise SimulationError("the input switch conducts the wrong way, see input_switch_dc")
    worst = max(range(len(points)), key=lambda index: ohms[index])
    return {"input_switch_ohm": ohms[worst], "input_switch_worst_pad_v": points[worst],
            "input_switch_cal_ohm": figures["input_switch_cal_ohm"],
            "input_switch_off_leak_na": figures["input_switch_off_leak_na"]}


def input_switch():
    """The switch at DC, its step delay into the slicers, and the kick during the cal short."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    result = input_switch_dc()

    # Step the pad through 20 ohm into the slicer load
    lines = ["vvdd vdd 0 {vdd}", "vcal cal 0 0", "vvref vref 0 {0.708 * vdd}",
             "vpad pad_source 0 pulse({vdd} 0.75 1n 60p 60p 940p 2n)",
             "rpad pad_source pad 20",
             "xswitch pad vref cal in vdd 0 rx_input_switch",
             f"cslicers in 0 {SLICER_LOAD_FF}f",
             ".control",
             "tran 2p 5n",
             "meas tran fall_delay trig v(pad) val={0.5 * (vdd + 0.75)} fall=2 targ v(in) val={0.5 * (vdd + 0.75)} fall=2",
             "meas tran rise_delay trig v(pad) val={0.5 * (vdd + 0.75)} rise=2 targ v(in) val={0.5 * (vdd + 0.75)} rise=2",
             "let delay = max(fall_delay, rise_delay) * 1e12",
             'echo "input_switch_delay_ps = $&delay"',
             "quit", ".endc"]
    lines = [line.replace("{0.5 * (vdd + 0.75)}", f"{0.5 * (vdd + 0.75):.4f}") for line in lines]
    report(f"input switch at {name}, pad step into {SLICER_LOAD_FF} fF")
    step = simulate("input_switch_step", "* Input switch step", "\n".join(lines), need=["input_switch_delay_ps"])

    # Compare the slicer kick on in during the cal short with the kick in use
    cal = slicer_pair_run("cal")
    level = slicer_pair_run("level")
    cal_error = max(abs(cal["rise_error"] - level["rise_error"]), abs(cal["fall_error"] - level["fall_error"]))
    result.update({"input_switch_delay_ps": step["input_switch_delay_ps"],
                   "input_switch_cal_error_mv": 1e3 * cal_error})
    return result


def switch_load(frequency_hz, admittance, transfer):
    """Pad capacitance, switch resistance and slicer-input capacitance from one AC point.

    admittance is the pad current per volt at the pad and transfer the slicer input per volt
    at the pad. The load is a capacitance on the pad beside the switch in series with the
    capacitance at the slicer input.
    """
    try:
        frequency_hz = float(frequency_hz)
        admittance = complex(admittance)
        transfer = complex(transfer)
    except (TypeError, ValueError):
        raise SimulationError("switch load: a figure is not a number") from None
    if not all(math.isfinite(part) for part in (frequency_hz, admittance.real, admittance.imag,
                                                transfer.real, transfer.imag)):
        raise SimulationError("switch load: a figure is not finite")
    if frequency_hz <= 0:
        raise SimulationError("switch load: the frequency must be positive")
    if not transfer.imag < 0 or not admittance.real > 0:
        raise SimulationError("switch load: the slicer input does not lag the pad through a loss")

    # The current into the slicer side is j w Ci times the slicer input
    omega = 2 * math.pi * frequency_hz
    input_f = -admittance.real / (omega * transfer.imag)
    pad_f = (admittance.imag - omega * input_f * transfer.real) / omega
    ohm = (1 / transfer).imag / (omega * input_f)
    if not (pad_f >= 0 and ohm > 0):
        raise SimulationError(f"switch load: {pad_f * 1e15:.1f} fF and {ohm:.1f} ohm do not fit the network")
    return {"input_switch_pad_ff": pad_f * 1e15, "input_switch_vref_ohm": ohm, "slicer_input_ff": input_f * 1e15}


def input_switch_load():
    """The switch and both slicers as the DQ pad sees them, one slicer evaluating and one in reset."""
    name = corner()["name"]
    vdd = corner()["vdd"]
    level = SWITCH_LOAD_VREF * vdd
    lines = ["vvdd vdd 0 {vdd}", "vcal cal 0 0", f"vvref vref 0 {level:.4f}",
             f"vpad pad 0 {level:.4f} ac 1",
             "xswitch pad vref cal in vdd 0 rx_input_switch",
             "vclock clock 0 {vdd}", "vclockb clockb 0 0"]
    lines += code_sources("trim", 32, vdd)
    lines += ["xrise in vref clock trim5 trim4 trim3 trim2 trim1 trim0 qrise qriseb vdd 0 rx_slicer",
              "xfall in vref clockb trim5 trim4 trim3 trim2 trim1 trim0 qfall qfallb vdd 0 rx_slicer",
              ".control",
              f"ac lin 1 {SWITCH_LOAD_HZ:g} {SWITCH_LOAD_HZ:g}",
              "let admittance = -i(vpad)",
              "let admittance_real = real(admittance)",
              "let admittance_imag = imag(admittance)",
              "let transfer_real = real(v(in))",
              "let transfer_imag = imag(v(in))",
              'echo "admittance_real = $&admittance_real"',
              'echo "admittance_imag = $&admittance_imag"',
              'echo "transfer_real = $&transfer_real"',
              'echo "transfer_imag = $&transfer_imag"',
              "quit", ".endc"]
    report(f"input switch and slicers on the pad at {name}, {level:.3f} V, {SWITCH_LOAD_HZ / 1e9:g} GHz")
    need = ["admittance_real", "admittance_imag", "transfer_real", "transfer_imag"]
    figures = simulate("input_switch_load", "* Input switch and slicer load", "\n".join(lines), need=need)
    load = switch_load(SWITCH_LOAD_HZ, complex(figures["admittance_real"], figures["admittance_imag"]),
                       complex(figures["transfer_real"], figures["transfer_imag"]))
    report(f"switch load at {name}: {load['input_switch_pad_ff']:.1f} fF on the pad, "
           f"{load['input_switch_vref_ohm']:.1f} ohm into {load['slicer_input_ff']:.1f} fF")
    return load


def pad_capacitance():
    """Small-signal pad capacitance at 1.3 V and 100 MHz."""
    name = corner()["name"]
    lines = ["vvddq vddq 0 {vdd}",
             "vpad pad 0 1.3 ac 1",
             "xpad pad vddq 0 pad_esd",
             ".control",
             "ac lin 1 100meg 100meg",
             "let farads = -imag(i(vpad)) / (2 * pi * 100e6)",
             "let femtofarads = real(farads) * 1e15",
             'echo "pad_esd_ff = $&femtofarads"',
             "quit", ".endc"]
    report(f"pad capacitance at {name}, 1.3 V")
    figures = simulate("pad_capacitance", "* Pad capacitance", "\n".join(lines), need=["pad_esd_ff"])
    return {"pad_esd_ff": figures["pad_esd_ff"]}


def parameters_rx():
    """Model parameters of the receive front end at the corner."""
    legs = leg_table()
    return {"odt_leg_ohm": [legs[code] for code in range(CODES)],
            "odt_legs": ODT_LEGS,
            "vref_v": list(vref_table()),
            "input_switch_ohm": input_switch_dc()["input_switch_ohm"],
            "pad_capacitance_ff": pad_capacitance()["pad_esd_ff"],
            **input_switch_load()}


def measure_all():
    figures = {}
    figures.update(odt_calibration())
    figures.update(vref_dac())
    figures.update(input_switch())
    figures.update(pad_capacitance())
    figures.update(input_switch_load())
    return figures


if __name__ == "__main__":
    for key, value in measure_all().items():
        print(f"rx: {key} {value:.4g}")
