#!/usr/bin/env python3
"""Write the testbench's access to the state and control flip-flops of a pa_seq netlist."""

import argparse
import json
import re
import sys

# in the order of the testbench's outputs vector, lp_on at index 6 and ready at 0
CONTROLS = ["lp_on", "drv_on", "rf_on", "clamp", "bias_on", "fast", "ready"]
STATE_WIDTH = 3
OUTPUT_PINS = ("Q", "Q_N")

# Yosys names a flip-flop after its register and its type, reset value included
FLOP_NAME = re.compile(r"^(?P<register>\w+)(\[(?P<bit>\d+)\])?\$_DFFE?_PN(?P<reset>[01])P?_$")


class NetlistError(Exception):
    pass


def find_flops(netlist, top="pa_seq"):
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"module {top} not found in the netlist")
    state, controls = {}, {}
    for name, cell in module["cells"].items():
        match = FLOP_NAME.match(name)
        if not match:
            continue
        pins = [pin for pin in OUTPUT_PINS if cell.get("connections", {}).get(pin)]
        if not pins:
            raise NetlistError(f"flip-flop {name} has no Q or Q_N connected")
        register = match["register"]
        if register == "state":
            if match["reset"] != "0":
                raise NetlistError(f"state flip-flop {name} resets to 1, so it holds its bit inverted")
            state[int(match["bit"])] = (name, pins)
        elif register in CONTROLS:
            if register in controls:
                raise NetlistError(f"two flip-flops hold {register}")
            controls[register] = (name, pins)

    if sorted(state) != list(range(STATE_WIDTH)):
        raise NetlistError(f"state flip-flops for bits {sorted(state)}, expected 0 to {STATE_WIDTH - 1} "
                           f"(the flow may have re-encoded the state)")
    missing = [name for name in CONTROLS if name not in controls]
    if missing:
        raise NetlistError(f"no flip-flop found for {', '.join(missing)}")
    return [state[bit] for bit in range(STATE_WIDTH)], [controls[name] for name in CONTROLS]


def pin(instance, name, which):
    return f"{instance}.\\{name} .{which}"


def write_module(state, controls, instance, source):
    lines = [
        f"// Flip-flops of {source} for the testbench's upsets, written by scripts/seq_flops.py",
        "",
        "module pa_seq_flops;",
        "",
        f"    localparam int STATE_WIDTH = {STATE_WIDTH};",
        "",
        "    logic control_value;",
        "    logic " + ", ".join(f"state_bit{bit}" for bit in range(STATE_WIDTH)) + ";",
        "",
    ]

    # state code as the flip-flops hold it
    bits = []
    for name, pins in reversed(state):
        bits.append(pin(instance, name, "Q") if "Q" in pins else "~" + pin(instance, name, "Q_N"))
    lines += [
        "    function automatic logic [STATE_WIDTH-1:0] state_code();",
        "        return {" + ", ".join(bits) + "};",
        "    endfunction",
        "",
    ]

    # forced until release_all, which the testbench calls after the next clock edge
    lines.append("    task automatic force_state(input logic [STATE_WIDTH-1:0] code);")
    for bit, (name, pins) in enumerate(state):
        lines.append(f"        state_bit{bit} = code[{bit}];")
        for which in pins:
            invert = "~" if which == "Q_N" else ""
            lines.append(f"        force {pin(instance, name, which)} = {invert}state_bit{bit};")
    lines += ["    endtask", ""]

    lines.append("    task automatic flip_control(input int index);")
    lines.append("        case (index)")
    for position, (name, pins) in enumerate(controls):
        index = len(CONTROLS) - 1 - position
        first = pins[0]
        lines.append(f"            {index}: begin")
        lines.append(f"                control_value = ~{pin(instance, name, first)};")
        for which in pins:
            invert = "~" if which != first else ""
            lines.append(f"                force {pin(instance, name, which)} = {invert}control_value;")
        lines.append("            end")
    lines.append('            default: $fatal(1, "no control flip-flop at index %0d", index);')
    lines += ["        endcase", "    endtask", ""]

    lines.append("    task automatic release_all();")
    for name, pins in state + controls:
        for which in pins:
            lines.append(f"        release {pin(instance, name, which)};")
    lines += ["    endtask", "", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist of pa_seq")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--instance", default="pa_seq_tb.dut", help="path of the netlist in the testbench")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            netlist = json.load(handle)
        state, controls = find_flops(netlist)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"seq_flops: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(write_module(state, controls, arguments.instance, arguments.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
