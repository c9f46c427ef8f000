"""Model bench: block runs at the corner, the model, and whole-amplifier runs to compare."""

import argparse
import csv
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from silepa import measure, model, netlist
from silepa.rawfile import read_raw

F0 = model.F0
PERIOD = 1 / F0
R_LOAD = 50.0
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
WIRES = "build/layout/pa_core_wires.spice"
TOP = "spice/silepa.spice"
FINGERS = "gate_fingers"
SMALL_CORE = "pa_core_lp"
CORE_PORTS = ("drive", "gate", "drain", "out", "vddg", "vss")

# load network sweep, f0/4 to 10 f0 in steps of f0/4, so every harmonic is a point
AC_POINTS = 40
AC_HARMONIC_LIMIT = 10

# switch current table
DRAIN_FROM, DRAIN_TO, DRAIN_STEP = -0.2, 1.5, 0.02
GATE_FROM, GATE_TO, GATE_STEP = 0.0, 1.6, 0.02

# switch capacitances from the imaginary part of the port currents at 100 MHz
CHARGE_GATE = np.round(np.linspace(-0.2, 1.6, 37), 6)
CHARGE_DRAIN = np.round(np.concatenate((np.linspace(-0.2, 0.35, 12), np.linspace(0.4, 1.5, 12))), 6)
CHARGE_FREQUENCY = 1e8

# steady-state runs: fast charge for the first 15 ns, then 20 periods measured at the end
AMP_STOP = 40e-9
AMP_STEP = 4e-12
FAST_END = 15e-9
AMP_PERIODS = 20
GATE_POINTS = 256
SETTLE_GATE_V = 2e-3
SETTLE_POUT_DB = 0.02

# At 4 ps ngspice's gear steps detune the 2 f0 trap, which moved h2 at rf_out by 0.7 dB at
# ss_hot against 1 ps, and 1 ps is within 0.04 dB of 0.5 ps. The whole-amplifier runs that
# the model is compared with cap their step at 1 ps.
AMP_MAX_STEP = 1e-12

# the drain supply of the second comparison, one the model is not fitted on
LOW_SUPPLY = 0.2

# held drain of the second driver run: the ideal Class-E waveform to this harmonic
HELD_HARMONICS = 15

# low-power mode: the small core's rail for 0 dBm, searched by the model in this range
LP_TARGET_DBM = 0.0
LP_FIRST_RAIL = 0.2
LP_RAIL_RANGE = (0.05, 0.4)

# The small core's gate bias settles more slowly than pa_core's after the fast charge. Its runs
# drifted by 0.022 dB over the window at 40 ns at tt and by 0.025 dB at 60 ns at ss_hot, so
# they run for 80 ns, as the lp bench's steady state does.
LP_STOP = 80e-9
LP_FAST_END = 25e-9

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


def echoed_table(output, name, rows, columns, count=1):
    """Tables echoed as lines 'name row column value...', count values a line.

    Returns one table for count 1, else a list of count tables, in the given rows and columns.
    """
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] != [name]:
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"bad line {line.strip()!r}") from None
        if len(numbers) != 2 + count:
            raise BenchError(f"bad line {line.strip()!r}")
        found[(round(numbers[0], 6), round(numbers[1], 6))] = numbers[2:]
    tables = np.empty((count, len(rows), len(columns)))
    for i, row in enumerate(rows):
        for j, column in enumerate(columns):
            key = (round(row, 6), round(column, 6))
            if key not in found:
                raise BenchError(f"ngspice output lacks {name} at {row} and {column}")
            tables[:, i, j] = found[key]
    if len(found) != tables[0].size or not np.all(np.isfinite(tables)):
        raise BenchError(f"{name}: {len(found)} points for a table of {tables[0].size}, or not finite")
    return tables[0] if count == 1 else list(tables)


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

    def at(self, vdrain):
        return Corner(self.root, self.folder, vdrain)

    def includes(self, top=None):
        lines = [f".include {self.header}", f".include {self.netlist}",
                 f".include {self.root / WIRES}"]
        if top is not None:
            lines.append(f".include {top}")
        return "\n".join(lines)


# Top level

def ports_of(text, cell, where):
    """Lower-case port names of the first .subckt cell in a netlist's text."""
    for line in text.splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", cell]:
            return [field for field in fields[2:] if "=" not in field]
    raise BenchError(f"{where}: no subcircuit {cell}")


def subckt_text(text, cell, where):
    """The body of the first .subckt cell in a netlist's text, lower case."""
    lines, inside = [], False
    for line in text.lower().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", cell]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return "\n".join(lines)
        elif inside:
            lines.append(line)
    raise BenchError(f"{where}: no complete subcircuit {cell}")


class TopLevel:
    """The amplifier's top level and the nets on pa_core's gate and drain, read from the netlists."""

    def __init__(self, corner):
        path = corner.root / TOP
        try:
            text = path.read_text()
            cells = corner.netlist.read_text()
            top = netlist.parse([(str(path), text, False)]).subckts["silepa"]
        except (OSError, KeyError, netlist.NetlistError) as error:
            raise BenchError(f"cannot read the top level: {error}") from None
        self.path = path
        self.text = text
        self.parsed = top
        self.cells = cells
        self.where = corner.netlist
        self.load_ports = ports_of(cells, "pa_load", corner.netlist)
        self.core = self._nets(top, "pa_core", ports_of(cells, "pa_core", corner.netlist))
        self.load = self._nets(top, "pa_load", self.load_ports)

        # The extracted core feeds the switch's fingers through the gate's wiring from Cc's
        # side (net gate_fingers). The switch's own gate is then the model's gate node, so
        # the source's impedance includes that wiring.
        instance = next(instance for instance in top.instances if instance.subckt == "pa_core")
        self.core_ports = ports_of(cells, "pa_core", corner.netlist)
        self.core_body = subckt_text(cells, "pa_core", corner.netlist)
        if self.fingers:
            self.switch_gate = f"v(xdut.{instance.name.lower()}.{FINGERS})"
        else:
            self.switch_gate = self.probe("gate")

    @property
    def fingers(self):
        return FINGERS in self.core_body.split()

    @staticmethod
    def _nets(top, cell, ports):
        found = [instance for instance in top.instances if instance.subckt == cell]
        if len(found) != 1:
            raise BenchError(f"the top level holds {len(found)} instances of {cell}, expected one")
        if len(ports) != len(found[0].nodes):
            raise BenchError(f"{found[0].name} has {len(found[0].nodes)} nodes, "
                             f"{cell} {len(ports)} ports")
        return dict(zip(ports, found[0].nodes))

    def probe(self, port):
        return f"v(xdut.{self.core[port]})"

    def small_core(self):
        """The small core's nets, and its drain and source wiring to the load's drain and VSS."""
        core = Core(self.parsed, self.cells, SMALL_CORE, self.where)
        body = subckt_text(self.text, "silepa", self.path)
        core.drain_wire = wire(body, core.nets["drain"], self.load["drain"], self.path)
        core.source_wire = wire(body, core.nets["vss"], self.load["vss"], self.path)
        return core

    def held(self, folder):
        """The top level with pa_load replaced by a held drain, written into folder."""
        lines, count = [], 0
        for line in self.text.splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX" and fields[-1].lower() == "pa_load":
                line = line.rstrip()[: -len("pa_load")] + "drain_hold"
                count += 1
            lines.append(line)
        if count != 1:
            raise BenchError(f"{self.path}: {count} pa_load lines without parameters, expected one")
        path = folder / "silepa_held.spice"
        path.write_text("\n".join(lines) + "\n")
        return path


class Core:
    """One core's ports, body and nets on the top level, and the probes on its switch."""

    def __init__(self, top, cells, cell, where):
        self.cell = cell
        self.ports = ports_of(cells, cell, where)
        missing = [port for port in CORE_PORTS if port not in self.ports]
        if missing:
            raise BenchError(f"{where}: {cell} lacks the ports {' '.join(missing)}")
        self.body = subckt_text(cells, cell, where)
        self.nets = TopLevel._nets(top, cell, self.ports)
        self.instance = next(instance.name.lower() for instance in top.instances
                             if instance.subckt == cell)
        self.drain_wire = self.source_wire = None

    @property
    def fingers(self):
        return FINGERS in self.body.split()

    def probe(self, port):
        return f"v(xdut.{self.nets[port]})"

    @property
    def switch_gate(self):
        if self.fingers:
            return f"v(xdut.{self.instance}.{FINGERS})"
        return self.probe("gate")

    def nodes(self, names):
        """The core's ports in its own order, named from a table of port to node."""
        unknown = [port for port in self.ports if port not in names]
        if unknown:
            raise BenchError(f"{self.cell} has ports {' '.join(unknown)} that the bench cannot tie")
        return " ".join(names[port] for port in self.ports)

    def with_fingers(self):
        """The core with the switch's fingers as a last port, if it has that net, as fingers_core."""
        if not self.fingers:
            return "", self.cell, lambda gate: ""
        name = f"{self.cell}_fingers"
        lines = [f".subckt {name} {' '.join(self.ports)} {FINGERS}", self.body, f".ends {name}"]
        return "\n".join(lines) + "\n", name, lambda gate: f" {gate}"


def wire(body, first, second, where):
    """The value of the one resistor between two nets of a subcircuit's body, None if they are one net."""
    if first == second:
        return None
    found = [" ".join(fields[3:]) for fields in (line.split() for line in body.splitlines())
             if fields and fields[0][0] == "r" and len(fields) > 3 and {fields[1], fields[2]} == {first, second}]
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} resistors between {first} and {second}, expected one")
    return found[0]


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


# Switch current and capacitances

def fingers_core(top):
    """pa_core with the switch's fingers as a seventh port, if the core has that net.

    The AC drives the gate port and the fingers together, so no current flows in the gate's
    wiring. Driven through that wiring, the fingers lag the port by the wiring's RC, and the
    switch turns that lag into a quadrature drain current (g_m R C_gg, 3.3 pF at tt) that
    would read as push but is no charge. The model cannot integrate such tables.
    """
    if not top.fingers:
        return "", "pa_core", ""
    lines = [f".subckt pa_core_fingers {' '.join(top.core_ports)} {FINGERS}", top.core_body,
             ".ends pa_core_fingers"]
    return "\n".join(lines) + "\n", "pa_core_fingers", " {gate}"


def core_deck(corner, top):
    drains = " ".join(f"{value:g}" for value in CHARGE_DRAIN)
    gates = " ".join(f"{value:g}" for value in CHARGE_GATE)
    omega = f"(2*pi*{CHARGE_FREQUENCY:g})"
    definition, core, fingers = fingers_core(top)
    return f"""* silepa model bench: switch current and capacitances of pa_core
{corner.includes()}
{definition}
* switch through the core's drain and source wiring, the last stage held off
Vd d_src 0 0
Rd d_src sw_drain {{r_core_drain}}
Vg sw_gate 0 0
Vdrive sw_drive 0 0
Vout sw_out 0 0
Vvddg sw_vddg 0 0
Xsw sw_drive sw_gate sw_drain sw_out sw_vddg sw_vss pa_core
Rs sw_vss 0 {{r_core_source}}

* AC on the gate, then on the drain. Cc's current returns through the held output, so
* the gate port's current less that one is the switch's own.
Vga ga 0 dc 0 ac 1
Vda da 0 dc 0
Voa oa 0 0
Vxa xa 0 0
Vya ya 0 0
Xa xa ga da oa ya sa{fingers.format(gate="ga")} {core}
Rsa sa 0 {{r_core_source}}
Vgb gb 0 dc 0
Vdb db 0 dc 0 ac 1
Vob ob 0 0
Vxb xb 0 0
Vyb yb 0 0
Xb xb gb db ob yb sb{fingers.format(gate="gb")} {core}
Rsb sb 0 {{r_core_source}}

* Every ac run keeps its plot, and ngspice slows with each one kept, so the loop drops them.
.control
set wr_singlescale
set wr_vecnames
dc Vd {DRAIN_FROM} {DRAIN_TO} {DRAIN_STEP} Vg {GATE_FROM} {GATE_TO} {GATE_STEP}
wrdata switch_dc.txt i(vd)
foreach drain_volts {drains}
  foreach gate_volts {gates}
    alter vga dc = $gate_volts
    alter vgb dc = $gate_volts
    alter vda dc = $drain_volts
    alter vdb dc = $drain_volts
    ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}
    let c_gg = -imag(i(vga)+i(voa))/{omega}
    let c_gd = -imag(i(vgb)+i(vob))/{omega}
    let c_dg = -imag(i(vda))/{omega}
    let c_dd = -imag(i(vdb))/{omega}
    echo "capacitance $gate_volts $drain_volts $&c_gg $&c_gd $&c_dg $&c_dd"
    destroy all
  end
end
.endc
.end
"""


def grid(start, stop, step):
    return np.round(np.linspace(start, stop, int(round((stop - start) / step)) + 1), 6)


def core_tables(corner, top):
    output = run_ngspice(corner.folder, "core", core_deck(corner, top))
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
    switch = model.Switch(gate, drain, -data["i(vd)"].reshape(gate.size, drain.size))

    tables = echoed_table(output, "capacitance", CHARGE_GATE, CHARGE_DRAIN, count=4)
    charges = model.Charges(CHARGE_GATE, CHARGE_DRAIN, *tables)
    if np.any(charges.c_gg <= 0) or np.any(charges.c_dd[0] <= 0):
        raise BenchError("the switch's gate or drain capacitance is not positive")
    return switch, charges


def wiring(name, first, second, value):
    """A resistor for a wire's value, or a 0 V source where the wire has none."""
    if value is None:
        return f"V{name} {first} {second} 0"
    return f"R{name} {first} {second} {value}"


def small_core_deck(corner, top, small):
    drains = " ".join(f"{value:g}" for value in CHARGE_DRAIN)
    gates = " ".join(f"{value:g}" for value in CHARGE_GATE)
    omega = f"(2*pi*{CHARGE_FREQUENCY:g})"
    definition, core, fingers = small.with_fingers()
    main_definition, main_core, main_fingers = fingers_core(top)

    def ports(prefix, gate, drain, source):
        return small.nodes({"drive": f"{prefix}x", "gate": gate, "drain": drain, "out": f"{prefix}o",
                            "vddg": f"{prefix}y", "vss": source})

    return f"""* silepa model bench: switch current and capacitances of {small.cell}, and pa_core's drain with its gate at 0 V
{corner.includes()}
{definition}{main_definition}
* small switch through its own drain and source wiring, the last stage held off
Vd d_src 0 0
{wiring("d", "d_src", "sw_drain", small.drain_wire)}
Vg sw_gate 0 0
Vswx sw_x 0 0
Vswo sw_o 0 0
Vswy sw_y 0 0
Xsw {ports("sw_", "sw_gate", "sw_drain", "sw_vss")} {small.cell}
{wiring("s", "sw_vss", "0", small.source_wire)}

* AC on the gate, then on the drain, as for pa_core
Vga ga 0 dc 0 ac 1
Vda da 0 dc 0
Voa ao 0 0
Vxa ax 0 0
Vya ay 0 0
Xa {ports("a", "ga", "da", "sa")}{fingers("ga")} {core}
{wiring("sa", "sa", "0", small.source_wire)}
Vgb gb 0 dc 0
Vdb db 0 dc 0 ac 1
Vob bo 0 0
Vxb bx 0 0
Vyb by 0 0
Xb {ports("b", "gb", "db", "sb")}{fingers("gb")} {core}
{wiring("sb", "sb", "0", small.source_wire)}

* pa_core off beside it, gate and fingers at 0 V, AC on the drain
Vdm dm 0 dc 0 ac 1
Vxm xm 0 0
Vom om 0 0
Vym ym 0 0
Xm xm 0 dm om ym sm{main_fingers.format(gate="0")} {main_core}
Rsm sm 0 {{r_core_source}}

.control
set wr_singlescale
set wr_vecnames
dc Vd {DRAIN_FROM} {DRAIN_TO} {DRAIN_STEP} Vg {GATE_FROM} {GATE_TO} {GATE_STEP}
wrdata switch_lp_dc.txt i(vd)
foreach drain_volts {drains}
  alter vdm dc = $drain_volts
  ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}
  let c_dd = -imag(i(vdm))/{omega}
  echo "main_drain 0 $drain_volts $&c_dd"
  destroy all
  foreach gate_volts {gates}
    alter vga dc = $gate_volts
    alter vgb dc = $gate_volts
    alter vda dc = $drain_volts
    alter vdb dc = $drain_volts
    ac lin 1 {CHARGE_FREQUENCY:g} {CHARGE_FREQUENCY:g}
    let c_gg = -imag(i(vga)+i(voa))/{omega}
    let c_gd = -imag(i(vgb)+i(vob))/{omega}
    let c_dg = -imag(i(vda))/{omega}
    let c_dd = -imag(i(vdb))/{omega}
    echo "capacitance $gate_volts $drain_volts $&c_gg $&c_gd $&c_dg $&c_dd"
    destroy all
  end
end
.endc
.end
"""


def small_core_tables(corner, top, small):
    """The small switch's current and charges, with pa_core's drain capacitance at 0 V of gate added."""
    output = run_ngspice(corner.folder, "core_lp", small_core_deck(corner, top, small))
    drain = grid(DRAIN_FROM, DRAIN_TO, DRAIN_STEP)
    gate = grid(GATE_FROM, GATE_TO, GATE_STEP)
    data = read_wrdata(corner.folder / "switch_lp_dc.txt", ["i(vd)"])
    if data["v-sweep"].size != drain.size * gate.size:
        raise BenchError(f"switch_lp_dc.txt has {data['v-sweep'].size} points, "
                         f"expected {drain.size * gate.size}")
    sweep = data["v-sweep"].reshape(gate.size, drain.size)
    if not np.allclose(sweep, drain[None, :], atol=1e-6):
        raise BenchError("switch_lp_dc.txt: the drain sweep is not the expected grid")
    switch = model.Switch(gate, drain, -data["i(vd)"].reshape(gate.size, drain.size))

    tables = echoed_table(output, "capacitance", CHARGE_GATE, CHARGE_DRAIN, count=4)
    charges = model.Charges(CHARGE_GATE, CHARGE_DRAIN, *tables)
    if np.any(charges.c_gg <= 0) or np.any(charges.c_dd[0] <= 0):
        raise BenchError(f"the switch of {small.cell}: gate or drain capacitance is not positive")
    main_drain = echoed_table(output, "main_drain", [0.0], CHARGE_DRAIN)[0]
    if np.any(main_drain <= 0):
        raise BenchError("pa_core's drain capacitance with its gate at 0 V is not positive")
    return switch, model.with_drain_capacitance(charges, CHARGE_DRAIN, main_drain), main_drain


def check_charges(charges, c_shunt_f):
    """Fails if the tables, with the drain's shunt, are not the slopes of two charges the model can integrate."""
    growing = charges.growing(c_shunt_f)
    if growing.size:
        gate, drain, determinant = growing[np.argmin(growing[:, 2])]
        raise BenchError(f"the switch's capacitances give both nodes a growing mode at {len(growing)} "
                         f"points, the worst at gate {gate:.3f} V and drain {drain:.3f} V "
                         f"(determinant {determinant:.3g} F^2)")


# Steady-state runs

def timing(small):
    """Stop and the end of the fast charge of a steady-state run, for the small core or pa_core."""
    return (LP_STOP, LP_FAST_END) if small else (AMP_STOP, FAST_END)


def steady_deck(corner, top, title, drain_hold, saves, raw_name, max_step=None, small=False):
    select = "high" if small else "low"
    stop, fast_end = timing(small)
    return f"""* silepa model bench: {title}
{corner.includes(top)}

.param tper={{1/2.44e9}}

* sequencer replaced by its awake levels, each through 50 ohms; fast pulsed at the start,
* lp_on {select} for the {"small" if small else "main"} core
.subckt pa_seq clk rst_n en lp drv_on rf_on clamp bias_on fast ready lp_on VDD VSS
Vhigh high VSS {{vdd}}
Vlow low VSS 0
Vfast fast_src VSS pwl(0 {{vdd}} {fast_end} {{vdd}} {fast_end + 50e-12} 0)
Rdrv_on high drv_on 50
Rrf_on high rf_on 50
Rbias_on high bias_on 50
Rready high ready 50
Rclamp low clamp 50
Rfast fast_src fast 50
Rlp_on {select} lp_on 50
.ends pa_seq
{drain_hold}
* carrier from 50 ohms as in the pa bench; clock, reset and enable held
Vrf rf_src 0 pulse(0 {{vdd}} 0 50p 50p {{tper/2-50p}} {{tper}})
Rrf rf_src rf_in 50
Vhold hold 0 {{vdd}}
Rclk 0 clk 50
Rrst hold rst_n 50
Ren hold en 50
Rlp {"hold" if small else "0"} lp 50

* supplies, each through 0.2 nH of routing
Vvdd vdd_src 0 {{vdd}}
Lvdd vdd_src vdd_pin 0.2n
Vvdrain vdrain_src 0 {corner.vdrain}
Lvdrain vdrain_src vdrain_pin 0.2n

Rload rf_out 0 50
Cready ready 0 10f

Xdut vdd_pin vdrain_pin 0 rf_in rf_out clk rst_n en lp ready silepa

.save {" ".join(saves)}

.control
set filetype=binary
tran {AMP_STEP:.4g} {stop:.4g}{f" 0 {max_step:.4g}" if max_step else ""}
write {raw_name}
.endc
.end
"""


def window(stop=AMP_STOP):
    return stop - AMP_PERIODS * PERIOD, stop


def one_period(t, v, stop=AMP_STOP):
    """One period of v, the average of the window's periods, from the window's start."""
    start, _ = window(stop)
    phase = np.arange(GATE_POINTS) * PERIOD / GATE_POINTS
    return np.interp(start + np.arange(AMP_PERIODS)[:, None] * PERIOD + phase[None, :], t, v).mean(axis=0)


def settled(name, t, v_gate, v_out=None, stop=AMP_STOP):
    """Report of the gate's mean (and the output) over the window's two halves; fails if they differ."""
    start, stop = window(stop)
    middle = stop - AMP_PERIODS / 2 * PERIOD
    halves = ((start, middle), (middle, stop))
    means = [measure.harmonic(t, v_gate, F0, *half, n=0).real for half in halves]
    report = f"{name}: gate mean {means[0]:.5f} V then {means[1]:.5f} V"
    steady = abs(means[1] - means[0]) <= SETTLE_GATE_V
    if v_out is not None:
        powers = [measure.pout_dbm(t, v_out, half) for half in halves]
        report += f", output {powers[0]:.4f} dBm then {powers[1]:.4f} dBm"
        steady = steady and abs(powers[1] - powers[0]) <= SETTLE_POUT_DB
    report += f" over the last two sets of {AMP_PERIODS // 2} periods"
    if not steady:
        raise BenchError(report + ", not settled")
    return report


def amplifier(corner, top, name="amplifier", small=None):
    """Output power, drain efficiency, phase and harmonics of the whole amplifier, after settling.

    With small, the small core drives the drain.
    """
    core = top if small is None else small
    gate = core.switch_gate
    saves = ["v(rf_out)", gate, core.probe("drain"), "v(vdrain_src)", "i(vvdrain)"]
    title = "whole amplifier awake" + (" in low-power mode" if small else "") + ", at steady state"
    deck = steady_deck(corner, top.path, title, "", saves, f"{name}.raw", AMP_MAX_STEP,
                       small is not None)
    stop, _ = timing(small is not None)
    run_ngspice(corner.folder, name, deck)
    raw = read_raw(corner.folder / f"{name}.raw")
    t = raw["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: run ends at {t[-1] * 1e9:.4f} ns")
    v_out = raw["v(rf_out)"]
    report = settled(name, t, raw[gate], v_out, stop)

    span = window(stop)
    p_out = measure.pout_w(t, v_out, span)
    fundamental = measure.harmonic(t, v_out, F0, *span, n=1)
    p_drain = measure.supply_power(t, raw["v(vdrain_src)"], raw["i(vvdrain)"], span)
    return {
        "vdrain": corner.vdrain,
        "pout_w": p_out,
        "pout_dbm": measure.pout_dbm(t, v_out, span),
        "drain_eff_pct": 100 * p_out / p_drain,
        "h_dbc": [20 * np.log10(abs(measure.harmonic(t, v_out, F0, *span, n=k)) / abs(fundamental))
                  for k in range(2, model.HARMONICS + 1)],
        "phase_deg": float(np.degrees(np.angle(fundamental))),
        "gate_v": one_period(t, raw[gate], stop),
        "report": report,
    }


def driver(corner, top, held_top, name, drain_volts, small=None):
    """One period of the switch's gate and drain with pa_load replaced by a held drain.

    With small, the small core is selected and its switch is probed.
    """
    ports = top.load_ports
    if "drain" not in ports or "vss" not in ports:
        raise BenchError(f"pa_load's ports {ports} lack drain or VSS")
    hold = [f".subckt drain_hold {' '.join(ports)}", f"Bhold drain vss V={{{drain_volts}}}"]
    hold += [f"Rhold_{port} {port} vss 1meg" for port in ports if port not in ("drain", "vss")]
    hold.append(".ends drain_hold")
    core = top if small is None else small
    gate, drain = core.switch_gate, core.probe("drain")
    title = "driver and " + ("small core" if small else "core") + " on a held drain"
    deck = steady_deck(corner, held_top, title, "\n".join(hold) + "\n", [gate, drain],
                       f"{name}.raw", small=small is not None)
    stop, _ = timing(small is not None)
    run_ngspice(corner.folder, name, deck)
    raw = read_raw(corner.folder / f"{name}.raw")
    t = raw["time"]
    if t[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{name}: run ends at {t[-1] * 1e9:.4f} ns")
    return {"gate_v": one_period(t, raw[gate], stop), "drain_v": one_period(t, raw[drain], stop),
            "report": settled(name, t, raw[gate], stop=stop)}


def class_e_drain(points=4096):
    """The ideal Class-E drain at 50 % duty, mean 1, and its gate's fundamental; off over the first half.

    With the switch off from 0 to pi, v(theta) = theta + p (cos(theta + phi) - cos(phi)) up to a
    scale, p = sqrt(1 + pi^2 / 4) and tan(phi) = -2 / pi, so v and its slope are zero at pi.
    """
    theta = 2 * np.pi * np.arange(points) / points
    p, phi = np.sqrt(1 + np.pi**2 / 4), -np.arctan(2 / np.pi)
    drain = np.where(theta < np.pi, theta + p * (np.cos(theta + phi) - np.cos(phi)), 0.0)
    gate = (theta >= np.pi).astype(float)
    return drain / drain.mean(), model.harmonics_of(gate, 1)[1][0]


def held(mean, phasors, stop=AMP_STOP):
    """ngspice expression of a drain with this mean and these phasors from the window's start."""
    start, _ = window(stop)
    terms = [f"{mean:.8g}"]
    for k, phasor in enumerate(phasors, start=1):
        terms.append(f"{abs(phasor):.8g}*cos({2 * np.pi * k * F0:.10g}*(time-{start:.10g})"
                     f"+{np.angle(phasor):.8g})")
    return " + ".join(terms)


def held_class_e(vdrain, gate_fundamental, stop=AMP_STOP):
    """The ideal Class-E drain at vdrain, its gate in phase with gate_fundamental."""
    drain, ideal_gate = class_e_drain()
    mean, phasors = model.harmonics_of(drain, HELD_HARMONICS)
    turn = np.angle(gate_fundamental) - np.angle(ideal_gate)
    orders = np.arange(1, HELD_HARMONICS + 1)
    return held(vdrain * mean, vdrain * phasors * np.exp(1j * orders * turn), stop)


def gate_source(corner, top, switch, charges, network, r_dc):
    """The gate's source from driver runs: the drain at 0 V, then held as the model's own drain.

    A first source from the ideal Class-E drain gives the model's drain at the corner's
    supply, and that drain is held in a third run. The source kept passes through the
    model's own operating point, which matters at tt, where the amplifier's drain is far
    from the ideal one.
    """
    held_top = top.held(corner.folder)
    still = driver(corner, top, held_top, "driver_still", "0")
    print(still["report"])
    fundamental = model.harmonics_of(still["gate_v"], 1)[1][0]
    swinging = driver(corner, top, held_top, "driver_class_e", held_class_e(corner.vdrain, fundamental))
    print(swinging["report"])
    time = np.arange(GATE_POINTS) * PERIOD / GATE_POINTS
    first = model.source_from_runs(F0, time, [still["gate_v"], swinging["gate_v"]],
                                   [still["drain_v"], swinging["drain_v"]], charges)

    parameters = model.Parameters(F0, corner.vdrain, switch, charges, first, network, r_dc)
    drain = model.steady_state(parameters).drain_v[:-1]
    own = driver(corner, top, held_top, "driver_model", held(*model.harmonics_of(drain, HELD_HARMONICS)))
    print(own["report"])
    return model.source_from_runs(F0, time, [still["gate_v"], own["gate_v"]],
                                  [still["drain_v"], own["drain_v"]], charges)


# Low-power mode

def small_core_model(corner, top, network, r_dc, report=print):
    """The small core's model and its drain rail for LP_TARGET_DBM, as gate_source does it for pa_core.

    The first Class-E driver run holds the drain at LP_FIRST_RAIL, since no rail is known
    yet. The model's rail from that source sets the drain of the third run, and the rail
    is searched again with the source kept. Returns the parameters, the rail and the
    model's result there.
    """
    small = top.small_core()
    switch, charges, main_drain = small_core_tables(corner, top, small)
    load = model.load_from_network(network, r_dc)
    check_charges(charges, load.c_shunt_f)
    middle = np.argmin(np.abs(CHARGE_DRAIN - LP_FIRST_RAIL))
    report(f"{small.cell}: pa_core's drain holds {main_drain[middle] * 1e12:.3f} pF at "
           f"{CHARGE_DRAIN[middle]:g} V with its gate at 0 V")

    held_top = top.held(corner.folder)
    still = driver(corner, top, held_top, "driver_lp_still", "0", small)
    report(still["report"])
    fundamental = model.harmonics_of(still["gate_v"], 1)[1][0]
    stop, _ = timing(True)
    swinging = driver(corner, top, held_top, "driver_lp_class_e",
                      held_class_e(LP_FIRST_RAIL, fundamental, stop), small)
    report(swinging["report"])
    time = np.arange(GATE_POINTS) * PERIOD / GATE_POINTS
    first = model.source_from_runs(F0, time, [still["gate_v"], swinging["gate_v"]],
                                   [still["drain_v"], swinging["drain_v"]], charges)

    parameters = model.Parameters(F0, LP_FIRST_RAIL, switch, charges, first, network, r_dc)
    rail, result = model.rail_for_power(parameters, LP_TARGET_DBM, *LP_RAIL_RANGE)
    report(f"{small.cell}: {rail:.5f} V from the Class-E drain's source")
    drain = result.drain_v[:-1]
    own = driver(corner, top, held_top, "driver_lp_model",
                 held(*model.harmonics_of(drain, HELD_HARMONICS), stop), small)
    report(own["report"])
    source = model.source_from_runs(F0, time, [still["gate_v"], own["gate_v"]],
                                    [still["drain_v"], own["drain_v"]], charges)

    content = model.parameters_to_json(F0, rail, switch, charges, source, network, r_dc,
                                       {"corner": corner.name, "core": small.cell})
    path = corner.folder / "model_lp_parameters.json"
    path.write_text(json.dumps(content))
    parameters = model.read_parameters(path)
    rail, result = model.rail_for_power(parameters, LP_TARGET_DBM, *LP_RAIL_RANGE, start=rail)
    report(f"{small.cell}: {rail:.5f} V from the model's own drain's source, "
           f"{result.pout_dbm:.4f} dBm")
    return parameters, rail, result


def lp_agreement(model_result, transistor):
    """Printed figures of the low-power mode at the model's rail."""
    return {
        "lp_rail_model_v": model_result.vdrain,
        "lp_pout_model_dbm": model_result.pout_dbm,
        "lp_pout_transistor_dbm": transistor["pout_dbm"],
        "lp_pout_error_db": abs(model_result.pout_dbm - transistor["pout_dbm"]),
        "lp_drain_eff_model_pct": model_result.drain_eff_pct,
        "lp_drain_eff_transistor_pct": transistor["drain_eff_pct"],
    }


# Model against transistors

def agreement(model_rail, model_low, transistor_rail, transistor_low):
    """Printed figures: output power at the rail, AM-PM and h2 at the low supply, both ways."""
    ampm_model = model.phase_change(model_low.phase_deg, model_rail.phase_deg)
    ampm_transistor = model.phase_change(transistor_low["phase_deg"], transistor_rail["phase_deg"])
    h2_model, h2_transistor = model_low.harmonics_dbc[0], transistor_low["h_dbc"][0]
    return {
        "pout_model_dbm": model_rail.pout_dbm,
        "pout_transistor_dbm": transistor_rail["pout_dbm"],
        "drain_eff_model_pct": model_rail.drain_eff_pct,
        "drain_eff_transistor_pct": transistor_rail["drain_eff_pct"],
        "phase_model_deg": model_rail.phase_deg,
        "phase_transistor_deg": transistor_rail["phase_deg"],
        "pout_error_db": abs(model_rail.pout_dbm - transistor_rail["pout_dbm"]),
        "pout_model_low_dbm": model_low.pout_dbm,
        "pout_transistor_low_dbm": transistor_low["pout_dbm"],
        "ampm_model_deg": ampm_model,
        "ampm_transistor_deg": ampm_transistor,
        "ampm_error_deg": abs(ampm_model - ampm_transistor),
        "h2_model_dbc": h2_model,
        "h2_transistor_dbc": h2_transistor,
        "h2_error_db": abs(h2_model - h2_transistor),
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


def sweeps(corner, top, parameters, measured, destination):
    """Model over the whole drain range and transistor points, as CSV; phase from the corner's supply.

    measured holds the transistor runs already made, keyed by drain supply.
    """
    reference, rows = model.sweep(parameters)
    model_rows = [[result.vdrain, result.pout_dbm, result.drain_eff_pct, phase,
                   *result.harmonics_dbc] for result, phase in rows]
    write_csv(destination / f"model_{corner.name}.csv", model_rows)

    for vdrain in TRANSISTOR_SUPPLIES:
        if vdrain not in measured:
            name = f"amplifier_{int(round(vdrain * 1000))}mv"
            measured[vdrain] = amplifier(corner.at(vdrain), top, name)
            print(measured[vdrain]["report"])
    rail = measured[corner.vdrain]
    transistor_rows = [[vdrain, figures["pout_dbm"], figures["drain_eff_pct"],
                        model.phase_change(figures["phase_deg"], rail["phase_deg"]), *figures["h_dbc"]]
                       for vdrain, figures in sorted(measured.items())]
    write_csv(destination / f"transistor_{corner.name}.csv", transistor_rows)
    for name, table in (("model", model_rows), ("transistor", transistor_rows)):
        print(f"{name} sweep")
        print("  ".join(f"{column:>13}" for column in SWEEP_COLUMNS))
        for row in table:
            print("  ".join(f"{value:13.4f}" for value in row))


# Bench

def cpu_seconds():
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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
        top = TopLevel(corner)

        network, r_dc = load_network(corner)
        switch, charges = core_tables(corner, top)
        check_charges(charges, model.load_from_network(network, r_dc).c_shunt_f)
        source = gate_source(corner, top, switch, charges, network, r_dc)
        transistor = amplifier(corner, top)
        print(transistor["report"])
        low = amplifier(corner.at(LOW_SUPPLY), top, f"amplifier_{int(round(LOW_SUPPLY * 1000))}mv")
        print(low["report"])

        content = model.parameters_to_json(F0, corner.vdrain, switch, charges, source, network, r_dc,
                                           {"corner": corner.name})
        path = corner.folder / "model_parameters.json"
        path.write_text(json.dumps(content))
        parameters = model.read_parameters(path)
        result = model.steady_state(parameters)
        result_low = model.steady_state(parameters, LOW_SUPPLY)

        _, lp_rail, lp_result = small_core_model(corner, top, network, r_dc)
        lp_transistor = amplifier(corner.at(lp_rail), top, "amplifier_lp", top.small_core())
        print(lp_transistor["report"])
    except (BenchError, model.ModelError, measure.MeasureError, OSError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    load = parameters.load()
    print(f"pa_load at f0: {1 / load.admittance_s[0]:.4f} ohm without the shunt "
          f"{load.c_shunt_f * 1e12:.3f} pF, DC {r_dc:.4f} ohm")
    print("gate source: " + " ".join(f"{z.real:.2f}{z.imag:+.2f}j" for z in source.impedance_ohm)
          + f" ohm at 1 to {model.HARMONICS} f0, {source.r_high_ohm:.2f} ohm above, mean shift "
          f"{source.mean_shift_ohm.real:.3f}{source.mean_shift_ohm.imag:+.3f}j ohm")
    low_label = f"{LOW_SUPPLY} V"
    for label, model_result, figures in (("rail", result, transistor), (low_label, result_low, low)):
        gate, measured = model_result.gate_v, figures["gate_v"]
        print(f"gate at {label}: model {gate.min():.3f} to {gate.max():.3f} V, "
              f"mean {gate[:-1].mean():.4f} V; transistors {measured.min():.3f} to "
              f"{measured.max():.3f} V, mean {measured.mean():.4f} V")
        print(f"harmonics at {label} (dBc), model: "
              + " ".join(f"{level:.1f}" for level in model_result.harmonics_dbc)
              + "; transistors: " + " ".join(f"{level:.1f}" for level in figures["h_dbc"]))
    for name, value in agreement(result, result_low, transistor, low).items():
        print(f"{name} = {value:.4f}")
    gate, measured = lp_result.gate_v, lp_transistor["gate_v"]
    print(f"small core's gate at {lp_rail:.5f} V: model {gate.min():.3f} to {gate.max():.3f} V, "
          f"mean {gate[:-1].mean():.4f} V; transistors {measured.min():.3f} to "
          f"{measured.max():.3f} V, mean {measured.mean():.4f} V")
    for name, value in lp_agreement(lp_result, lp_transistor).items():
        print(f"{name} = {value:.5f}" if name.endswith("_v") else f"{name} = {value:.4f}")

    if arguments.sweeps:
        try:
            sweeps(corner, top, parameters, {corner.vdrain: transistor, LOW_SUPPLY: low},
                   Path(arguments.sweeps))
        except (BenchError, model.ModelError, measure.MeasureError, OSError) as error:
            print(f"sweeps failed: {error}", file=sys.stderr)
            return 1
    print(f"model bench: {cpu_seconds():.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
