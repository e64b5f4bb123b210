"""Readout noise at the column line from the noise bench's .noise summaries and kT/C."""

import math
import re
import sys
from pathlib import Path

from .figures import parser, report
from .waveform import MeasurementError, read_values

BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITOR = 0.995e-12    # each of C1, C2 and Cr
COLUMN_CAPACITANCE = 3e-12        # column wire and C1 behind the closed switch
PHOTODIODE_CAPACITANCE = 10e-15   # photodiode node taken for the reset noise; the pixel testbench reads 11.2 fF at tt
PIXEL = "xpix"                   # instance names in benches/small_signal.spice
COLSIDE = "xcolside"
SUFFIXES = ("_thermal", "_1overf", "_id", "_rs", "_shot")
HOLD_CORNER_LIMIT = 1e3          # Hz, a decade below the 10 kHz where the gain is read


def read_summary(path):
    """Integrated output noise of each device, in V rms, from `print all` of a noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    devices = {}
    total = None
    for line in path.read_text().splitlines():
        name, sep, text = line.partition("=")
        name = name.strip()
        if not sep or not name.startswith("onoise_total"):
            continue
        text = text.strip().lower()
        value = float("nan") if "nan" in text else float(text)
        if name == "onoise_total":
            total = value
            continue
        last = name.split(".")[-1]
        if last.startswith("msky130") or (name.startswith("onoise_total_") and not last.endswith(SUFFIXES)):
            if name.startswith("onoise_total.") and not last.startswith("msky130"):
                continue
            devices[re.sub(r"^onoise_total[._](m\.|d\.|r\.)?", "", name)] = value
    if total is None or not devices:
        raise MeasurementError(f"{path} holds no noise summary")
    return devices


def subcircuit_devices(netlist, name):
    """Instance, terminals and model of each device line in one subcircuit of a netlist."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif head == ".ends":
            inside = False
        elif inside and head[0] == "x":
            devices.append((head, words[1:-1], words[-1]))
    if not devices:
        raise MeasurementError(f"{netlist} holds no device of subcircuit {name}")
    return devices


def roles(netlist):
    """Instance names of the pixel's reset, follower and select devices and of the column switches.

    They are found by their terminals, because an extracted cell numbers its devices. The select may be
    drawn as parallel halves, so it is a list like the switches.
    """
    found = {}
    pixel = [(instance, [word for word in words if "=" not in word])
             for instance, words, _ in subcircuit_devices(netlist, "pixel3t")]
    def gated(gate):
        return [f"{PIXEL}.{instance}." for instance, terminals in pixel if len(terminals) >= 4 and terminals[1] == gate]

    for role, gate in (("reset", "RST"), ("follower", "PD")):
        matches = gated(gate)
        if len(matches) != 1:
            raise MeasurementError(f"pixel3t in {netlist} has {len(matches)} devices with the gate on {gate}, not 1")
        found[role] = matches[0]
    found["select"] = gated("SEL")
    if not found["select"]:
        raise MeasurementError(f"pixel3t in {netlist} has no device with the gate on SEL")
    switches = []
    for instance, words, _ in subcircuit_devices(netlist, "colside"):
        terminals = [word for word in words if "=" not in word]
        if len(terminals) >= 4 and {terminals[0], terminals[2]} == {"COL", "CIN"}:
            switches.append(f"{COLSIDE}.{instance}.")
    if len(switches) != 2:
        raise MeasurementError(f"colside in {netlist} has {len(switches)} devices between COL and CIN, not 2")
    found["switches"] = switches
    return found


def read_shown(path):
    """gm, gmbs and gds of each MOS from ngspice's `show m : gm gmbs gds`, keyed by the truncated device name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    table, names = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                table[name] = {}
        elif words[0] in ("gm", "gmbs", "gds"):
            if len(words) != len(names) + 1:
                raise MeasurementError(f"a {words[0]} row of {path} does not match its device row")
            for name, text in zip(names, words[1:]):
                try:
                    table[name][words[0]] = float(text)
                except ValueError:
                    raise MeasurementError(f"{path} gives {words[0]} = {text!r} for {name}") from None
    if not table:
        raise MeasurementError(f"{path} lists no device")
    return table


def device_value(table, prefix, quantity):
    """One small-signal value of the device whose simulator name starts with m.PREFIX."""
    matches = [values for name, values in table.items() if name.startswith("m." + prefix)]
    if len(matches) != 1 or quantity not in matches[0]:
        raise MeasurementError(f"the operating point lists {len(matches)} devices m.{prefix}*, not one with {quantity}")
    return matches[0][quantity]


def power(devices, keep, notes, label):
    """Sum of squares of the kept devices; negative or NaN ones are reported and left out."""
    total = 0.0
    for name, value in sorted(devices.items()):
        if not keep(name):
            continue
        if math.isnan(value) or value < 0:
            notes.append(f"{label}: {name} gives {value:g} V and is left out")
            continue
        total += value * value
    return total


def estimate(folder, netlist=None):
    folder = Path(folder)
    values = read_values(folder / "noise_values")
    found = roles(netlist or folder / "cells.spice")
    shown = read_shown(folder / "devices_op")
    values["gm_follower"] = device_value(shown, found["follower"], "gm")
    values["gmbs_follower"] = device_value(shown, found["follower"], "gmbs")
    values["gds_select"] = sum(device_value(shown, prefix, "gds") for prefix in found["select"])
    values["gds_switch"] = sum(device_value(shown, prefix, "gds") for prefix in found["switches"])
    on_switches = (*found["select"], *found["switches"])
    column = read_summary(folder / "noise_column")
    autozero = read_summary(folder / "noise_autozero")
    conversion = read_summary(folder / "noise_conversion")
    notes = []
    try:
        kelvin = values["temperature_c"] + 273.15
        gain = values["gain_ramp_to_preamp"]
        gm = values["gm_follower"]
        on_conductance = {" and ".join(found["select"]): values["gds_select"],
                          " and ".join(found["switches"]): values["gds_switch"]}
        corner = values["hold_corner_hz"]
    except KeyError as missing:
        raise MeasurementError(f"noise_values lacks {missing}") from None
    if gain <= 0:
        raise MeasurementError("no gain from the ramp to the preamp output")

    # The gain that refers the decision noise is read at 10 kHz, so the hold's high-pass corner must lie a
    # decade or more below it.
    if not 0 < corner <= HOLD_CORNER_LIMIT:
        raise MeasurementError(f"the conversion-phase hold corner is {corner:g} Hz, not below {HOLD_CORNER_LIMIT:g} Hz")

    # COLUMN, SAMPLED AT AZ AND AT COL_EN
    def column_device(name):
        return name.startswith((f"{PIXEL}.", f"{COLSIDE}.", "xbias.")) and not name.startswith(found["reset"]) \
            and not name.startswith(on_switches)
    column_power = power(column, column_device, notes, "column")
    bandwidth = math.pi / 2 * gm / (2 * math.pi * COLUMN_CAPACITANCE)
    for prefix, conductance in on_conductance.items():
        column_power += 4 * BOLTZMANN * kelvin / conductance * bandwidth
        notes.append(f"column: {prefix}* replaced by 4kT/Ron with Ron {1 / conductance:.4g} ohm")
    column_uv = 1e6 * math.sqrt(2 * column_power)

    # OTA AND REFERENCE FROZEN WHEN AZ OPENS
    # The bench weights SUM and AOUT by their share of the charge that SUM keeps, so no factor is applied here.
    def core_device(name):
        return name.startswith("xcore.") or name in ("rvref", "rramp")
    frozen_uv = 1e6 * math.sqrt(power(autozero, core_device, notes, "auto-zero"))

    # OTA, PREAMP AND REFERENCES AT THE DECISION
    def decision_device(name):
        return name.startswith(("xcore.", "xbias.")) or name in ("rvref", "rvtrip", "rramp")
    decision_uv = 1e6 * math.sqrt(power(conversion, decision_device, notes, "conversion")) / gain

    # AUTO-ZERO SAMPLE ON C1 + C2 + CR
    ktc_uv = 1e6 * math.sqrt(BOLTZMANN * kelvin * 3 * SAMPLING_CAPACITOR) / SAMPLING_CAPACITOR

    # The kit's fully-on reset pfet reads far below kT/C in .noise, so the hard-reset noise is kT/C of the
    # photodiode node times the follower's gain to its own source, gm/(gm+gmbs). The select device is left
    # out, so near the reset level this overstates the reset noise at the column line.
    follower_gain = gm / (gm + values.get("gmbs_follower", 0.0))
    reset = math.sqrt(BOLTZMANN * kelvin / PHOTODIODE_CAPACITANCE) * follower_gain
    notes.append(f"photodiode reset noise is kT/C of {PHOTODIODE_CAPACITANCE * 1e15:g} fF times the follower's gain "
                 f"to its own source {follower_gain:.3f}, without the select device")
    terms = {"ktc_uv": ktc_uv, "frozen_uv": frozen_uv, "decision_uv": decision_uv, "column_uv": column_uv}
    readout = math.sqrt(sum(term * term for term in terms.values()))
    if math.isnan(readout) or readout <= 0:
        raise MeasurementError("the readout noise total is not a positive number")
    terms["readout_uv"] = readout

    # DIGITAL MODE
    # Both conversions share the auto-zero, so its kT/C and the frozen ota noise cancel. The column is
    # sampled at the two falls of COL_EN, which the column term already counts twice, and each conversion
    # makes its own decision.
    terms["readout_dds_uv"] = math.sqrt(column_uv * column_uv + 2 * decision_uv * decision_uv)
    terms["pd_reset_uv"] = 1e6 * reset
    terms["hold_corner_hz"] = corner
    return terms, notes


def main(argv=None):
    arguments = parser(__doc__).parse_args(argv)

    def measure(folder):
        terms, notes = estimate(folder)
        return terms, ["an estimate from .noise plus kT/C; the latch's own noise is not included",
                       "readout_dds_uv is the digital mode's estimate from the same .noise run"] + notes

    return report(arguments, measure)


if __name__ == "__main__":
    sys.exit(main())
