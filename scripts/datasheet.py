#!/usr/bin/env python3
"""Datasheet curves and characteristics table, from a finished sign-off run and the model sweep."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from silepa import measure
from silepa.rawfile import read_raw

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
BEGIN = ".. begin {}, written by scripts/datasheet.py"
END = ".. end {}"
HARMONICS = (2, 3, 4, 5)
FIGURE_SIZE = (5.0, 3.2)
DPI = 100

# row, parameter, conditions, bench; min and max span the corners the row was run at
TABLE = (
    ("pout", "Output power", "2.44 GHz into 50 ohms", "pa"),
    ("drain_efficiency", "Drain efficiency", "", "pa"),
    ("pae", "Power-added efficiency", "drain, VDD and RF input power", "pa"),
    ("total_power", "Total supply power", "tt only", "pa"),
    ("second_harmonic", "Second harmonic", "relative to the carrier", "pa"),
    ("peak_voltage", "Peak sg13_lv device voltage", "wake-up, steady state, sleep entry", "pa"),
    ("peak_voltage_modes", "Peak sg13_lv device voltage", "short requests, clock stopping", "modes"),
    ("peak_voltage_drive_still", "Peak sg13_lv device voltage", "rf_in still, then paused", "drive"),
    ("peak_voltage_powerup", "Peak sg13_lv device voltage", "supply ramp, reset, one burst", "powerup"),
    ("wake_up", "Wake-up time", "en to output within 1 dB", "pa"),
    ("bias_startup", "Gate bias start-up", "en to gate mean within 10 mV", "pa"),
    ("power_down_current", "Power-down current", "ff, 1.32 V, 0.35 V, 85 C, clk still", "sleep"),
    ("sleep_entry_current", "Current after sleep entry", "100 ns after the last sleep entry", "modes"),
    ("powerup_reset_current", "Current in reset at power-up", "after the supply ramps, rst_n low", "powerup"),
    ("lp_pout_error", "Low-power output error", "trimmed rail, from 0 dBm", "lp"),
    ("lp_pae", "Low-power PAE", "trimmed rail", "lp"),
    ("lp_total_power", "Low-power total supply power", "trimmed rail, tt only", "lp"),
    ("lp_peak_voltage", "Low-power peak sg13_lv device voltage", "trimmed rail, one burst", "lp"),
    ("lp_wake_up", "Low-power wake-up time", "en to output within 1 dB", "lp"),
    ("model_agreement", "Model output power error", "model against transistors", "model"),
    ("model_am_pm", "Model AM-PM error", "0.2 V drain against the corner's own", "model"),
    ("model_second_harmonic", "Model second harmonic error", "0.2 V drain", "model"),
)

LOGIC = (
    ("logic_bench", "Sequencer bench, failed checks", "rtl"),
    ("logic_reset", "Unknown outputs after reset", "rtl"),
    ("logic_setup_slack", "Worst setup slack, slow and fast, 5 % derate", "flow"),
    ("logic_hold_slack", "Worst hold slack, slow and fast, 5 % derate", "flow"),
    ("logic_routing", "Routing violations", "flow"),
)


class DatasheetError(RuntimeError):
    pass


# Sign-off figures

def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off table; run `make signoff` first")
    rows = {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: bad line {record}") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


DECIMALS = {"dBm": 2, "%": 1, "mW": 1, "dBc": 1, "V": 3, "ns": 1, "uA": 2, "dB": 3, "deg": 2, "": 0}


def figure(value, unit, decimals=None):
    if decimals is None:
        if unit not in DECIMALS:
            raise DatasheetError(f"no format for unit {unit!r}")
        decimals = DECIMALS[unit]
    return f"{value:.{decimals}f}"


def characteristics(rows):
    lines = []
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Bench, corners")
    body = []
    for row, parameter, conditions, bench in TABLE:
        if row not in rows:
            raise DatasheetError(f"row {row} is missing from the sign-off table")
        at = {where: value for where, value, _ in rows[row] if where in CORNERS}
        if not at:
            raise DatasheetError(f"row {row} has no corner figure")
        unit = rows[row][0][2]
        values = list(at.values())
        corners = "all five" if len(at) == len(CORNERS) else ", ".join(at)
        if len(at) > 1:
            low, typical, high = (figure(min(values), unit), figure(at["tt"], unit),
                                  figure(max(values), unit))
        elif "tt" in at:
            low, typical, high = "", figure(at["tt"], unit), ""
        else:
            low, typical, high = "", "", figure(values[0], unit)
        body.append((parameter, conditions, low, typical, high, unit, f"{bench}, {corners}"))
    for row, parameter, bench in LOGIC:
        if row not in rows:
            raise DatasheetError(f"row {row} is missing from the sign-off table")
        where, value, unit = rows[row][0]
        body.append((parameter, "", "", figure(value, unit, 3 if unit == "ns" else None), "", unit, bench))
    lines += rst_table(header, body)
    return lines


def rst_table(header, body):
    widths = [max(len(str(row[column])) for row in (header, *body)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in body), rule]


def write_block(rst, name, lines):
    text = rst.read_text()
    begin, end = BEGIN.format(name), END.format(name)
    if begin not in text or end not in text:
        raise DatasheetError(f"{rst}: markers for the {name} block are missing")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    rst.write_text(head + begin + "\n\n" + "\n".join(lines) + "\n\n" + end + tail)


# Model against the transistors, from the model bench's own output at each corner

# printed figure and its decimals, at the corner's own drain supply and at 0.2 V
MODEL_FIGURES = {"pout_transistor_dbm": 2, "pout_model_dbm": 2, "pout_error_db": 3,
                 "drain_eff_transistor_pct": 1, "drain_eff_model_pct": 1}
MODEL_LOW_FIGURES = {"pout_transistor_low_dbm": 2, "pout_model_low_dbm": 2,
                     "ampm_transistor_deg": 2, "ampm_model_deg": 2, "ampm_error_deg": 2,
                     "h2_transistor_dbc": 1, "h2_model_dbc": 1, "h2_error_db": 2}


def model_printed(run, figures):
    """Rows of the given printed figures, one a corner, from the model bench's logs."""
    body = []
    for corner in CORNERS:
        printed = printed_figures(run / "spec" / "model" / corner / "command.log", figures)
        body.append((corner, *(f"{printed[name]:.{digits}f}" for name, digits in figures.items())))
    return body


def model_corners(run):
    header = ("Corner", "Transistors (dBm)", "Model (dBm)", "Error (dB)",
              "Drain eff., transistors (%)", "Drain eff., model (%)")
    return rst_table(header, model_printed(run, MODEL_FIGURES))


def model_low_supply(run):
    header = ("Corner", "Pout, transistors (dBm)", "Pout, model (dBm)", "AM-PM, transistors (deg)",
              "AM-PM, model (deg)", "Error (deg)", "h2, transistors (dBc)", "h2, model (dBc)",
              "Error (dB)")
    return rst_table(header, model_printed(run, MODEL_LOW_FIGURES))


# Harmonics at the antenna port, from the pa bench's own output at each corner

F0_GHZ = 2.44
# ETSI EN 300 328, transmitter unwanted emissions in the spurious domain, 1 GHz to 12.75 GHz
ETSI_SPURIOUS_DBM = -30.0
# 47 CFR 15.209 above 960 MHz, 500 uV/m at 3 m as EIRP, in the restricted bands of 15.205
FCC_RESTRICTED_DBM = -41.2
FCC_RESTRICTED_GHZ = ((4.5, 5.15), (7.25, 7.75), (8.025, 8.5), (9.0, 9.2), (9.3, 9.5), (10.6, 12.7))


def printed_figures(log, names):
    """The 'name = value' lines that a bench's post or command printed."""
    if not log.is_file():
        raise DatasheetError(f"{log}: the bench's output is missing")
    printed = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            try:
                printed[name] = float(value)
            except ValueError:
                raise DatasheetError(f"{log}: bad line {line!r}") from None
    missing = [name for name in names if name not in printed]
    if missing:
        raise DatasheetError(f"{log}: no {', '.join(missing)}")
    return printed


def harmonics_table(run):
    names = [f"h{k}_dbm" for k in HARMONICS]
    levels = {corner: printed_figures(run / "spec" / "pa" / corner / "post.log", names) for corner in CORNERS}
    body = []
    for k in HARMONICS:
        frequency = k * F0_GHZ
        worst = max(levels[corner][f"h{k}_dbm"] for corner in CORNERS)
        restricted = any(low <= frequency <= high for low, high in FCC_RESTRICTED_GHZ)
        fcc = f"{max(0.0, worst - FCC_RESTRICTED_DBM):.1f}" if restricted else "not restricted"
        body.append((f"h{k}", f"{frequency:.2f}", *(f"{levels[corner][f'h{k}_dbm']:.1f}" for corner in CORNERS),
                     f"{worst:.1f}", f"{max(0.0, worst - ETSI_SPURIOUS_DBM):.1f}", fcc))
    header = ("Harmonic", "GHz", *(f"{corner} (dBm)" for corner in CORNERS), "Worst (dBm)",
              "Filter for -30 dBm (dB)", "Filter for -41.2 dBm (dB)")
    return rst_table(header, body)


# Load-pull, from make loadpull

LOADPULL_COLUMNS = ("corner", "vswr", "phase_deg", "r_ohm", "x_ohm", "pout_dbm", "drain_eff_pct", "vpeak_v")
LOADPULL_LIMIT_V = 1.5


def read_records(path, missing):
    """The rows of a CSV file as dicts; missing says what to run when there is no file."""
    if not path.is_file():
        raise DatasheetError(f"{path}: {missing}")
    with open(path, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise DatasheetError(f"{path}: empty")
    return records


def read_loadpull(path):
    records = read_records(path, "no load-pull table; run `make loadpull` first")
    figures = ("pout_dbm", "drain_eff_pct", "vpeak_v")
    parsed = []
    try:
        for record in records:
            entry = {name: record[name] if name == "corner" else float(record[name])
                     for name in LOADPULL_COLUMNS if name not in figures}
            note = record.get("note", "")
            if note:
                if any(record[name] for name in figures):
                    raise DatasheetError(f"{path}: a point with a note also has figures: {record}")
                entry.update(dict.fromkeys(figures), note=note)
            else:
                entry.update({name: float(record[name]) for name in figures}, note="")
            parsed.append(entry)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: column or value {error} unreadable") from None
    return parsed


def loadpull_table(records, vswr=2.0):
    def cells(record):
        if record["note"]:
            return (record["note"], "", "")
        return (f"{record['pout_dbm']:.2f}", f"{record['drain_eff_pct']:.1f}", f"{record['vpeak_v']:.3f}")
    body = [(record["corner"], f"{record['phase_deg']:.0f}", f"{record['r_ohm']:.1f}", f"{record['x_ohm']:.1f}",
             *cells(record)) for record in records if record["vswr"] == vswr]
    if not body:
        raise DatasheetError(f"the load-pull table has no point at VSWR {vswr:g}")
    header = ("Corner", "Phase (deg)", "R (ohm)", "X (ohm)", "Pout into R (dBm)", "Drain eff. (%)",
              "Peak device voltage (V)")
    return rst_table(header, body)


def loadpull_limit(records):
    """Per corner, the VSWR at the worst phase up to which the peak stays within the limit."""
    body = []
    for corner in dict.fromkeys(record["corner"] for record in records):
        mine = [record for record in records if record["corner"] == corner and not record["note"]]
        # the worst phase of the full phase sweep
        swept = max({record["vswr"] for record in mine}, key=lambda vswr: sum(r["vswr"] == vswr for r in mine))
        worst = max((record for record in mine if record["vswr"] == swept), key=lambda record: record["vpeak_v"])
        points = sorted((record["vswr"], record["vpeak_v"]) for record in mine
                        if record["phase_deg"] == worst["phase_deg"])
        if points[0][1] > LOADPULL_LIMIT_V:
            holds = f"below {points[0][0]:g}"
        elif points[-1][1] <= LOADPULL_LIMIT_V:
            holds = f"{points[-1][0]:g} or more"
        else:
            (v1, p1), (v2, p2) = next((a, b) for a, b in zip(points, points[1:]) if b[1] > LOADPULL_LIMIT_V)
            holds = f"{v1 + (LOADPULL_LIMIT_V - p1) * (v2 - v1) / (p2 - p1):.2f}"
        body.append((corner, f"{worst['phase_deg']:.0f}",
                     ", ".join(f"{peak:.3f} at {v:g}" for v, peak in points), holds))
    header = ("Corner", "Worst phase (deg)", "Peak device voltage (V) at VSWR", "1.5 V holds up to VSWR")
    return rst_table(header, body)


SWEEP_POINTS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.31, 0.33, 0.35, 0.40)


def sweep_table(model, transistor):
    body = []
    for vdrain in SWEEP_POINTS:
        row = np.flatnonzero(np.isclose(model["vdrain_v"], vdrain))
        if row.size != 1:
            raise DatasheetError(f"the model sweep has no single row at {vdrain} V")
        row = row[0]
        point = np.flatnonzero(np.isclose(transistor["vdrain_v"], vdrain))
        measured = lambda name, digits: f"{transistor[name][point[0]]:.{digits}f}" if point.size else ""
        body.append((f"{vdrain:.2f}", f"{model['pout_dbm'][row]:.2f}", measured("pout_dbm", 2),
                     f"{model['drain_eff_pct'][row]:.1f}", measured("drain_eff_pct", 1),
                     f"{model['phase_deg'][row]:.1f}", measured("phase_deg", 1),
                     *(f"{model[f'h{k}_dbc'][row]:.1f}" for k in HARMONICS)))
    header = ("VDRAIN", "Pout model", "Pout transistors", "DE model", "DE transistors",
              "Phase model", "Phase transistors", *(f"h{k} model" for k in HARMONICS))
    return rst_table(header, body)


# Waveforms of the pa bench at tt

PA_EN_RISE = 10e-9
PA_WINDOW_END = 140e-9
WAVE_PERIODS = 3


def drain_gate(raw, png):
    t = raw.time
    start = PA_WINDOW_END - WAVE_PERIODS / measure.F0
    keep = (t >= start) & (t <= PA_WINDOW_END)
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    time_ps = (t[keep] - start) * 1e12
    axis.plot(time_ps, raw["v(xdut.drain)"][keep], label="drain")
    axis.plot(time_ps, raw["v(xdut.gate)"][keep], label="switch gate")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("voltage (V)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=2, frameon=False)
    save(fig, png)


def wake_up(raw, png):
    t = raw.time
    ends, amplitude = measure.envelope(t, raw["v(rf_out)"], t_from=0.0, t_to=PA_WINDOW_END)
    gate_ends, gate_mean = measure.period_mean(t, raw["v(xdut.gate)"], t_from=0.0, t_to=PA_WINDOW_END)
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot((ends - PA_EN_RISE) * 1e9, amplitude, label="rf_out amplitude")
    axis.plot((gate_ends - PA_EN_RISE) * 1e9, gate_mean, label="switch gate mean")
    axis.set_xlabel("time from en (ns)")
    axis.set_ylabel("voltage (V)")
    axis.set_xlim(-5, (PA_WINDOW_END - PA_EN_RISE) * 1e9)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower right")
    save(fig, png)


# Model sweep against the drain supply

def read_columns(path, names):
    records = read_records(path, "no sweep; run `make sweeps` first")
    try:
        return {name: np.array([float(record[name]) for record in records]) for name in names}
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: column or value {error} unreadable") from None


def supply_sweep(model, transistor, png):
    fig, power = plt.subplots(figsize=FIGURE_SIZE)
    efficiency = power.twinx()
    power.plot(model["vdrain_v"], model["pout_dbm"], color="C0", label="output power, model")
    power.plot(transistor["vdrain_v"], transistor["pout_dbm"], "o", color="C0",
               label="output power, transistors")
    efficiency.plot(model["vdrain_v"], model["drain_eff_pct"], color="C1", label="drain efficiency, model")
    efficiency.plot(transistor["vdrain_v"], transistor["drain_eff_pct"], "s", color="C1",
                    label="drain efficiency, transistors")
    power.set_xlabel("drain supply (V)")
    power.set_ylabel("output power (dBm)", color="C0")
    efficiency.set_ylabel("drain efficiency (%)", color="C1")
    efficiency.set_ylim(0, 60)
    power.grid(alpha=0.3)
    handles = power.get_legend_handles_labels()
    more = efficiency.get_legend_handles_labels()
    power.legend(handles[0] + more[0], handles[1] + more[1], loc="lower right", fontsize="small")
    save(fig, png)


def amplitude_v(pout_dbm):
    return np.sqrt(2 * measure.R_LOAD * 1e-3 * 10 ** (pout_dbm / 10))


def am_am_pm(model, transistor, png):
    fig, amplitude = plt.subplots(figsize=FIGURE_SIZE)
    phase = amplitude.twinx()
    amplitude.plot(model["vdrain_v"], amplitude_v(model["pout_dbm"]), color="C0", label="AM-AM, model")
    amplitude.plot(transistor["vdrain_v"], amplitude_v(transistor["pout_dbm"]), "o", color="C0",
                   label="AM-AM, transistors")
    phase.plot(model["vdrain_v"], model["phase_deg"], color="C2", label="AM-PM, model")
    phase.plot(transistor["vdrain_v"], transistor["phase_deg"], "s", color="C2", label="AM-PM, transistors")
    amplitude.set_xlabel("drain supply (V)")
    amplitude.set_ylabel("output amplitude (V)", color="C0")
    phase.set_ylabel("output phase (degrees)", color="C2")
    amplitude.grid(alpha=0.3)
    handles = amplitude.get_legend_handles_labels()
    more = phase.get_legend_handles_labels()
    amplitude.legend(handles[0] + more[0], handles[1] + more[1], loc="lower right", fontsize="small")
    save(fig, png)


# Power control: the calibration table from the sign-off run, and both modes over the rail

CALIBRATION = (("lp_rail", "Trimmed rail", "V"), ("lp_pae", "PAE", "%"),
               ("lp_peak_voltage", "Peak sg13_lv device voltage", "V"),
               ("lp_wake_up", "Wake-up time", "ns"))
POWER_COLUMNS = ("rail_v", "pout_dbm", "drain_eff_pct", "pae_pct", "p_total_mw", "i_vdrain_ma", "i_vdd_ma")


def calibration_table(rows):
    header = ("Corner", *(f"{name} ({unit})" for _, name, unit in CALIBRATION))
    body = []
    for corner in CORNERS:
        cells = [corner]
        for row, _, unit in CALIBRATION:
            at = {where: value for where, value, _ in rows.get(row, ())}
            if corner not in at:
                raise DatasheetError(f"row {row} has no figure at {corner}")
            cells.append(figure(at[corner], unit))
        body.append(cells)
    return rst_table(header, body)


def read_power(path):
    records = read_records(path, "no power-control sweep; run `make power-control` first")
    try:
        return [{"mode": record["mode"], "corner": record["corner"],
                 **{name: float(record[name]) for name in POWER_COLUMNS}} for record in records]
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: column or value {error} unreadable") from None


def power_table(records, with_corner=False):
    header = (*(("Corner",) if with_corner else ("Mode",)), "Drain rail (V)", "Output (dBm)",
              "Drain efficiency (%)", "PAE (%)", "Total power (mW)", "VDRAIN current (mA)",
              "VDD current (mA)")
    body = []
    for record in records:
        first = record["corner"] if with_corner else record["mode"].replace("_", "-")
        body.append((first, figure(record["rail_v"], "V"), figure(record["pout_dbm"], "dBm"),
                     figure(record["drain_eff_pct"], "%"), figure(record["pae_pct"], "%"),
                     figure(record["p_total_mw"], "mW"), f"{record['i_vdrain_ma']:.2f}",
                     f"{record['i_vdd_ma']:.2f}"))
    return rst_table(header, body)


def pae_against_output(full, low_power, png):
    fig, axis = plt.subplots(figsize=FIGURE_SIZE)
    for records, label, marker in ((full, "full mode", "o-"), (low_power, "low-power mode", "s-")):
        axis.plot([record["pout_dbm"] for record in records], [record["pae_pct"] for record in records],
                  marker, label=label)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("PAE (%)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize="small")
    save(fig, png)


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=DPI)
    plt.close(fig)
    print(f"wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/silepa"),
                        help="folder of a finished signoff run of signoff/silepa.toml")
    parser.add_argument("--sweeps", type=Path, default=Path("build/sweeps"), help="output of make sweeps")
    parser.add_argument("--loadpull", type=Path, default=Path("build/loadpull/loadpull.csv"),
                        help="table of make loadpull")
    parser.add_argument("--power-control", type=Path, default=Path("build/power_control"),
                        help="output of make power-control")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        rows = read_values(args.run / "spec" / "values.csv")
        rst = args.doc / "datasheet.rst"
        write_block(rst, "characteristics", characteristics(rows))
        write_block(rst, "model agreement", model_corners(args.run))
        write_block(rst, "model at 0.2 V", model_low_supply(args.run))
        write_block(rst, "harmonics", harmonics_table(args.run))
        records = read_loadpull(args.loadpull)
        write_block(rst, "load-pull", loadpull_table(records))
        write_block(rst, "load-pull limit", loadpull_limit(records))
        columns = ("vdrain_v", "pout_dbm", "drain_eff_pct", "phase_deg", *(f"h{k}_dbc" for k in HARMONICS))
        model = read_columns(args.sweeps / "model_tt.csv", columns)
        transistor = read_columns(args.sweeps / "transistor_tt.csv", columns)
        write_block(rst, "supply sweep", sweep_table(model, transistor))
        raw = read_raw(args.run / "spec" / "pa" / "tt" / "pa.raw")
        drain_gate(raw, args.doc / "datasheet_waveforms.png")
        wake_up(raw, args.doc / "datasheet_wake_up.png")
        supply_sweep(model, transistor, args.doc / "datasheet_supply.png")
        am_am_pm(model, transistor, args.doc / "datasheet_am.png")
        write_block(rst, "calibration", calibration_table(rows))
        full = read_power(args.power_control / "full_tt.csv")
        low_power = read_power(args.power_control / "low_power_tt.csv")
        write_block(rst, "power control", power_table(full + low_power))
        write_block(rst, "fixed low-power rail",
                    power_table(read_power(args.power_control / "low_power_fixed_rail.csv"), True))
        pae_against_output(full, low_power, args.doc / "datasheet_power_control.png")
    except (DatasheetError, measure.MeasureError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
