"""Model bench: block runs at the corner, the model, and a whole-amplifier run to compare."""

import argparse
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from silepa import measure, model
from silepa.rawfile import read_raw

F0 = model.F0
PERIOD = 1 / F0
R_LOAD = 50.0
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
WIRES = "build/layout/pa_core_wires.spice"

# load network sweep, f0/4 to 10 f0 in steps of f0/4, so every harmonic is a point
AC_POINTS = 40
AC_HARMONIC_LIMIT = 10

# switch and drain tables
DRAIN_FROM, DRAIN_TO, DRAIN_STEP = -0.2, 1.5, 0.02
GATE_FROM, GATE_TO, GATE_STEP = 0.0, 1.6, 0.02
RAMP_TIME = 0.5e-9

# gate coupling, from the imaginary part of the drain's current at 100 MHz under gate AC
COUPLING_DRAIN = (-0.2, 0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5)
COUPLING_GATE_STEP = 0.05
COUPLING_FREQUENCY = 1e8

# whole-amplifier run: fast charge for the first 15 ns, then 20 periods measured at the end
AMP_STOP = 40e-9
AMP_STEP = 4e-12
FAST_END = 15e-9
AMP_PERIODS = 20
GATE_POINTS = 256
SETTLE_GATE_V = 2e-3
SETTLE_POUT_DB = 0.02

NGSPICE_TIMEOUT = 1800


class BenchError(Exception):
    pass


# ngspice

def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
    lines += [f"osdi {PDK_ROOT / 'ihp-sg13g2/libs.tech/ngspice/osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    """Write the deck, run it in batch mode in folder and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines()
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
                or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or problems:
        raise BenchError(f"{deck.name}: ngspice failed (exit {result.returncode}); "
                         + "; ".join(problems[:3]) + f"; see {log}")
    return output


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in names]:
        raise BenchError(f"{path}: columns {header[1:]}, expected {list(names)}")
    if len(lines) < 2 or any(len(row) != len(header) for row in lines[1:]):
        raise BenchError(f"{path}: no rows, or rows without {len(header)} columns")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds values that are not finite")
    return {name: table[:, column] for column, name in enumerate(header)}


def echoed_table(output, name, rows, columns):
    """A table echoed as lines 'name row column value', in the given rows and columns."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != [name]:
            continue
        try:
            row, column, value = (float(field) for field in fields[1:])
        except ValueError:
            raise BenchError(f"bad line {line.strip()!r}") from None
        found[(round(row, 6), round(column, 6))] = value
    table = np.empty((len(rows), len(columns)))
    for i, row in enumerate(rows):
        for j, column in enumerate(columns):
            key = (round(row, 6), round(column, 6))
            if key not in found:
                raise BenchError(f"ngspice output lacks {name} at {row} and {column}")
            table[i, j] = found[key]
    if len(found) != table.size or not np.all(np.isfinite(table)):
        raise BenchError(f"{name}: {len(found)} points for a table of {table.size}, or not finite")
    return table


def echoed(output, name):
    """The value of a line 'name value' that the deck echoed."""
    values = [line.split()[1] for line in output.splitlines()
              if line.split()[:1] == [name] and len(line.split()) == 2]
    if len(values) != 1:
        raise BenchError(f"ngspice output holds {len(values)} lines of {name}, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"{name} is {values[0]!r}, not a number") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


class Corner:
    def __init__(self, root, folder, vdrain=None):
        self.root = root
        self.folder = folder
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vdrain = float(os.environ["SIGNOFF_VDRAIN"]) if vdrain is None else vdrain

    def includes(self, top=False):
        lines = [f".include {self.header}", f".include {self.netlist}",
                 f".include {self.root / WIRES}"]
        if top:
            lines.append(f".include {self.root / 'spice/silepa.spice'}")
        return "\n".join(lines)


# Load network

def load_deck(corner):
    stop = AC_HARMONIC_LIMIT * F0
    start = stop / AC_POINTS
    return f"""* silepa model bench: pa_load as a two-port, and its DC resistance
{corner.includes()}

* port 1 driven from 50 ohms, port 2 on 50 ohms
Vs1 s1 0 dc 0 ac 1
Rs1 s1 p1_a 50
Xa p1_a p2_a rail_a 0 pa_load
Rt_a p2_a 0 50
Vrail_a rail_src_a 0 {{vdrain}}
Lrail_a rail_src_a rail_a 0.2n

* port 2 driven, port 1 on 50 ohms
Vs2 s2 0 dc 0 ac 1
Rs2 s2 p2_b 50
Xb p1_b p2_b rail_b 0 pa_load
Rt_b p1_b 0 50
Vrail_b rail_src_b 0 {{vdrain}}
Lrail_b rail_src_b rail_b 0.2n

* DC: drain held at 0 V, rail at the corner's supply
Vdc p1_c 0 0
Xc p1_c p2_c rail_c 0 pa_load
Rt_c p2_c 0 50
Vrail_c rail_src_c 0 {{vdrain}}
Lrail_c rail_src_c rail_c 0.2n

.control
set wr_singlescale
set wr_vecnames
op
let r_dc = {corner.vdrain}/i(vdc)
echo "r_dc_ohm $&r_dc"
ac lin {AC_POINTS} {start:.6g} {stop:.6g}
wrdata load_ac.txt real(v(p1_a)) imag(v(p1_a)) real(v(p2_a)) imag(v(p2_a)) real(v(p1_b)) imag(v(p1_b)) real(v(p2_b)) imag(v(p2_b))
.endc
.end
"""


def load_network(corner):
    output = run_ngspice(corner.folder, "load", load_deck(corner))
    r_dc = echoed(output, "r_dc_ohm")
    if r_dc <= 0:
        raise BenchError(f"pa_load's DC resistance is {r_dc} ohm")
    names = [f"{part}(v({node}))" for node in ("p1_a", "p2_a", "p1_b", "p2_b")
             for part in ("real", "imag")]
    data = read_wrdata(corner.folder / "load_ac.txt", names)
    frequency = data["frequency"]
    if frequency.size != AC_POINTS:
        raise BenchError(f"load_ac.txt has {frequency.size} frequencies, expected {AC_POINTS}")

    def phasor(node):
        return data[f"real(v({node}))"] + 1j * data[f"imag(v({node}))"]

    # A 1 V source behind 50 ohms sends a = 1 / (2 sqrt(50)), so S_ij = 2 V_i, S_jj = 2 V_j - 1.
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * phasor("p1_a") - 1
    s[:, 1, 0] = 2 * phasor("p2_a")
    s[:, 0, 1] = 2 * phasor("p1_b")
    s[:, 1, 1] = 2 * phasor("p2_b") - 1
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s,
                           z0=R_LOAD, name="pa_load")
    return network, r_dc


# Switch and drain charge

def core_deck(corner):
    drains = " ".join(f"{value:g}" for value in COUPLING_DRAIN)
    gates = " ".join(f"{value:g}" for value in coupling_gate())
    return f"""* silepa model bench: switch current and drain charge of pa_core
{corner.includes()}

* switch through the core's drain and source wiring, the last stage held off
Vd d_src 0 0
Rd d_src sw_drain {{r_core_drain}}
Vg sw_gate 0 dc 0 ac 1
Vdrive sw_drive 0 0
Vout sw_out 0 0
Vvddg sw_vddg 0 0
Xsw sw_drive sw_gate sw_drain sw_out sw_vddg sw_vss pa_core
Rs sw_vss 0 {{r_core_source}}

* drain ramp with the gate at 0 V, every other port at 0 V
Vq q_src 0 pwl(0 {DRAIN_FROM} {RAMP_TIME} {DRAIN_TO})
Rq q_src q_drain {{r_core_drain}}
Vq_gate q_gate 0 0
Xq q_drive q_gate q_drain q_out q_vddg q_vss pa_core
Rq_vss q_vss 0 {{r_core_source}}
Vq_drive q_drive 0 0
Vq_out q_out 0 0
Vq_vddg q_vddg 0 0

.control
set wr_singlescale
set wr_vecnames
dc Vd {DRAIN_FROM} {DRAIN_TO} {DRAIN_STEP} Vg {GATE_FROM} {GATE_TO} {GATE_STEP}
wrdata switch_dc.txt i(vd)
tran 1p {RAMP_TIME}
wrdata drain_charge.txt v(q_src) i(vq)
foreach drain_volts {drains}
  foreach gate_volts {gates}
    alter vd dc = $drain_volts
    alter vg dc = $gate_volts
    ac lin 1 {COUPLING_FREQUENCY:g} {COUPLING_FREQUENCY:g}
    let dq_dvg = -imag(i(vd))/(2*pi*{COUPLING_FREQUENCY:g})
    echo "dq_dvg $gate_volts $drain_volts $&dq_dvg"
  end
end
.endc
.end
"""


def grid(start, stop, step):
    return np.round(np.linspace(start, stop, int(round((stop - start) / step)) + 1), 6)


def coupling_gate():
    return grid(GATE_FROM, GATE_TO, COUPLING_GATE_STEP)


def core_tables(corner):
    output = run_ngspice(corner.folder, "core", core_deck(corner))
    drain = grid(DRAIN_FROM, DRAIN_TO, DRAIN_STEP)
    gate = grid(GATE_FROM, GATE_TO, GATE_STEP)

    # ngspice sweeps Vd inside Vg; i(vd) counts into the source, so the switch draws -i(vd).
    data = read_wrdata(corner.folder / "switch_dc.txt", ["i(vd)"])
    if data["v-sweep"].size != drain.size * gate.size:
        raise BenchError(f"switch_dc.txt has {data['v-sweep'].size} points, "
                         f"expected {drain.size * gate.size}")
    sweep = data["v-sweep"].reshape(gate.size, drain.size)
    if not np.allclose(sweep, drain[None, :], atol=1e-6):
        raise BenchError("switch_dc.txt: the drain sweep is not the expected grid")
    current = -data["i(vd)"].reshape(gate.size, drain.size)

    zero = int(np.argmin(np.abs(drain)))
    if abs(drain[zero]) > 1e-9:
        raise BenchError("the drain grid has no 0 V point")
    conductance = (current[:, zero + 1] - current[:, zero - 1]) / (drain[zero + 1] - drain[zero - 1])
    switch = model.Switch(gate, np.maximum(conductance, 0.0), drain, current)

    # Charge from the ramp, less the DC current that the gate-off row of the table gives at
    # the same drain voltage: at ff and 85 C the drain leaks mA below 0 V.
    data = read_wrdata(corner.folder / "drain_charge.txt", ["v(q_src)", "i(vq)"])
    time, volts = data["time"], data["v(q_src)"]
    amps = data["i(vq)"] + np.interp(volts, drain, current[0])
    charge = -np.concatenate(([0.0], np.cumsum(0.5 * (amps[1:] + amps[:-1]) * np.diff(time))))
    if np.any(np.diff(volts) <= 0):
        raise BenchError("drain_charge.txt: the drain ramp is not rising")
    charge_grid = np.interp(drain, volts, charge)
    drain_charge = model.DrainCharge(drain, charge_grid - np.interp(0.0, drain, charge_grid))

    # The deck negates i(vd), which ngspice counts into the source, to get the drain's current.
    coupling_drain = np.array(COUPLING_DRAIN)
    table = echoed_table(output, "dq_dvg", coupling_gate(), coupling_drain)
    return switch, drain_charge, model.GateCoupling(coupling_gate(), coupling_drain, table)


# Whole amplifier

def amplifier_deck(corner, raw_name="amplifier.raw"):
    return f"""* silepa model bench: whole amplifier awake, at steady state
{corner.includes(top=True)}

.param tper={{1/2.44e9}}

* sequencer replaced by its awake levels, each through 50 ohms; fast pulsed at the start
.subckt pa_seq clk rst_n en drv_on rf_on clamp bias_on fast ready VDD VSS
Vhigh high VSS {{vdd}}
Vlow low VSS 0
Vfast fast_src VSS pwl(0 {{vdd}} {FAST_END} {{vdd}} {FAST_END + 50e-12} 0)
Rdrv_on high drv_on 50
Rrf_on high rf_on 50
Rbias_on high bias_on 50
Rready high ready 50
Rclamp low clamp 50
Rfast fast_src fast 50
.ends pa_seq

* carrier from 50 ohms as in the pa bench; clock, reset and enable held
Vrf rf_src 0 pulse(0 {{vdd}} 0 50p 50p {{tper/2-50p}} {{tper}})
Rrf rf_src rf_in 50
Vhold hold 0 {{vdd}}
Rclk 0 clk 50
Rrst hold rst_n 50
Ren hold en 50

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {{vdd}}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {corner.vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en ready silepa

.save v(rf_out) v(xdut.core_gate) v(vdrain_src) i(vvdrain)

.control
set filetype=binary
tran {AMP_STEP:.4g} {AMP_STOP:.4g}
write {raw_name}
.endc
.end
"""


def amplifier(corner, name="amplifier"):
    """Output power, drain efficiency and one period of the switch gate, after settling."""
    run_ngspice(corner.folder, name, amplifier_deck(corner, f"{name}.raw"))
    raw = read_raw(corner.folder / f"{name}.raw")
    t = raw["time"]
    if t[-1] < AMP_STOP * (1 - 1e-9):
        raise BenchError(f"{name}: run ends at {t[-1] * 1e9:.4f} ns")
    window = (AMP_STOP - AMP_PERIODS * PERIOD, AMP_STOP)
    middle = AMP_STOP - AMP_PERIODS / 2 * PERIOD
    v_out, v_gate = raw["v(rf_out)"], raw["v(xdut.core_gate)"]

    # Settling: the gate's mean and the output over the two halves of the window must agree.
    halves = ((window[0], middle), (middle, window[1]))
    means = [measure.harmonic(t, v_gate, F0, *half, n=0).real for half in halves]
    powers = [measure.pout_dbm(t, v_out, half) for half in halves]
    settled = abs(means[1] - means[0]) <= SETTLE_GATE_V and abs(powers[1] - powers[0]) <= SETTLE_POUT_DB
    report = (f"{name}: gate mean {means[0]:.5f} V then {means[1]:.5f} V, output "
              f"{powers[0]:.4f} dBm then {powers[1]:.4f} dBm over the last two sets of "
              f"{AMP_PERIODS // 2} periods")
    if not settled:
        raise BenchError(report + ", not settled")

    p_out = measure.pout_w(t, v_out, window)
    fundamental = measure.harmonic(t, v_out, F0, *window, n=1)
    p_drain = measure.supply_power(t, raw["v(vdrain_src)"], raw["i(vvdrain)"], window)

    # one period of the gate, the average of the window's periods, from the window's start
    phase = np.arange(GATE_POINTS) * PERIOD / GATE_POINTS
    samples = np.interp(window[0] + np.arange(AMP_PERIODS)[:, None] * PERIOD + phase[None, :],
                        t, v_gate)
    return {
        "pout_w": p_out,
        "pout_dbm": measure.pout_dbm(t, v_out, window),
        "drain_eff_pct": 100 * p_out / p_drain,
        "h_dbc": [20 * np.log10(abs(measure.harmonic(t, v_out, F0, *window, n=k)) / abs(fundamental))
                  for k in range(2, model.HARMONICS + 1)],
        "phase_deg": float(np.degrees(np.angle(fundamental))),
        "gate_time": phase,
        "gate_v": samples.mean(axis=0),
        "report": report,
    }


# Sweeps

SWEEP_COLUMNS = ["vdrain_v", "pout_dbm", "drain_eff_pct", "phase_deg"] + [
    f"h{k}_dbc" for k in range(2, model.HARMONICS + 1)]
TRANSISTOR_SUPPLIES = (0.15, 0.25, 0.35)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(SWEEP_COLUMNS)
        for row in rows:
            writer.writerow([f"{round(value, 6) + 0.0:.6g}" for value in row])


def sweeps(corner, parameters, transistor, destination):
    """Model over the whole drain range and transistor points, as CSV; phase from the corner's supply."""
    reference, rows = model.sweep(parameters)
    model_rows = [[result.vdrain, result.pout_dbm, result.drain_eff_pct, phase,
                   *result.harmonics_dbc] for result, phase in rows]
    write_csv(destination / "model_tt.csv", model_rows)

    transistor_rows = []
    for vdrain in sorted((corner.vdrain, *TRANSISTOR_SUPPLIES)):
        if vdrain == corner.vdrain:
            figures = transistor
        else:
            point = Corner(corner.root, corner.folder, vdrain)
            figures = amplifier(point, f"amplifier_{int(round(vdrain * 1000))}mv")
            print(figures["report"])
        phase = (figures["phase_deg"] - transistor["phase_deg"] + 180) % 360 - 180
        transistor_rows.append([vdrain, figures["pout_dbm"], figures["drain_eff_pct"], phase,
                                *figures["h_dbc"]])
    write_csv(destination / "transistor_tt.csv", transistor_rows)
    for name, table in (("model", model_rows), ("transistor", transistor_rows)):
        print(f"{name} sweep")
        print("  ".join(f"{column:>13}" for column in SWEEP_COLUMNS))
        for row in table:
            print("  ".join(f"{value:13.4f}" for value in row))


# Bench

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweeps", type=Path, default=os.environ.get("SILEPA_SWEEPS"),
                        help="also write the supply sweeps as CSV here (or SILEPA_SWEEPS)")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                 "SIGNOFF_VDRAIN") if not os.environ.get(name)]
    if missing:
        print(f"model bench: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        corner = Corner(Path.cwd(), Path(folder))
        spiceinit(corner.folder)

        network, r_dc = load_network(corner)
        switch, drain_charge, gate_coupling = core_tables(corner)
        transistor = amplifier(corner)
        print(transistor["report"])

        content = model.parameters_to_json(F0, corner.vdrain, transistor["gate_time"],
                                           transistor["gate_v"], switch, drain_charge, network,
                                           r_dc, gate_coupling, {"corner": corner.name})
        path = corner.folder / "model_parameters.json"
        path.write_text(json.dumps(content))
        parameters = model.read_parameters(path)
        result = model.steady_state(parameters)
    except (BenchError, model.ModelError, measure.MeasureError, OSError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    load = parameters.load()
    print(f"pa_load at f0: {1 / load.admittance_s[0]:.4f} ohm without the shunt "
          f"{load.c_shunt_f * 1e12:.3f} pF, DC {r_dc:.4f} ohm")
    print(f"model harmonics (dBc): " + " ".join(f"{level:.1f}" for level in result.harmonics_dbc))
    print(f"transistor harmonics (dBc): " + " ".join(f"{level:.1f}" for level in transistor["h_dbc"]))
    print(f"pout_model_dbm = {result.pout_dbm:.4f}")
    print(f"pout_transistor_dbm = {transistor['pout_dbm']:.4f}")
    print(f"drain_eff_model_pct = {result.drain_eff_pct:.3f}")
    print(f"drain_eff_transistor_pct = {transistor['drain_eff_pct']:.3f}")
    print(f"pout_error_db = {abs(result.pout_dbm - transistor['pout_dbm']):.4f}")

    if arguments.sweeps:
        try:
            sweeps(corner, parameters, transistor, Path(arguments.sweeps))
        except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
            print(f"sweeps failed: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
