import argparse
import sys
from pathlib import Path

from figtox.characterise.liberty import LibertyError, read_liberty, time_unit
from figtox.characterise.tables import interpolate, lookup
from figtox.routed.blocknet import BlockNetError, read_verilog

FLOP = "figtox_dff_1"
BUFFERS = ("figtox_buf_1", "figtox_buf_4")
DRIVER = "figtox_buf_16"
PERIOD = 5.0


class ChainError(Exception):
    pass


def verilog(stages, group, buffer="figtox_buf_4", name="figtox_shiftreg"):
    """The chain as structural Verilog. The clock enters at the Q end and each buffer feeds the next one
    towards D, so a group is clocked before the group that feeds it. The last stage drives Q through DRIVER."""
    if buffer not in BUFFERS:
        raise ChainError(f"{buffer} is not one of {', '.join(BUFFERS)}")
    if stages < 2 or group < 1 or stages % group:
        raise ChainError(f"{stages} stages do not split into groups of {group}")
    groups = stages // group
    lines = [
        f"module {name} (CLK, D, RESET_B, Q);",
        "  input CLK;",
        "  input D;",
        "  input RESET_B;",
        "  output Q;",
        "",
        f"  wire [{stages - 1}:0] chain;",
        f"  wire [{groups - 1}:0] clock;",
        f"  wire [{groups - 1}:0] reset_b;",
        "",
        "  // clock buffers, from the Q end",
    ]
    for index in reversed(range(groups)):
        source = "CLK" if index == groups - 1 else f"clock[{index + 1}]"
        lines.append(f"  {buffer} clock_buffer{index} (.A({source}), .X(clock[{index}]));")
    lines += ["", "  // one reset buffer a group, because the RESET_B pin alone cannot drive every clear in time for recovery"]
    for index in reversed(range(groups)):
        lines.append(f"  {buffer} reset_buffer{index} (.A(RESET_B), .X(reset_b[{index}]));")
    for index in reversed(range(groups)):
        lines += ["", f"  // stages {index * group} to {index * group + group - 1}"]
        for stage in range(index * group, index * group + group):
            data = "D" if stage == 0 else f"chain[{stage - 1}]"
            lines.append(f"  {FLOP} stage{stage} (.D({data}), .CLK(clock[{index}]), .RESET_B(reset_b[{index}]), .Q(chain[{stage}]));")
    lines += ["", "  // pad driver", f"  {DRIVER} driver (.A(chain[{stages - 1}]), .X(Q));", "endmodule", ""]
    return "\n".join(lines)


def arcs(cell, output, related):
    found = cell.first("pin", output)
    for group in found.all("timing") if found else []:
        if group.attributes.get("related_pin") == related:
            yield group


def capacitance(cell, pin):
    attributes = cell.first("pin", pin).attributes
    return max(float(attributes.get(key, 0)) for key in ("capacitance", "rise_capacitance", "fall_capacitance"))


def worst(tables, kinds, slew, load):
    return max(interpolate(tables[kind], slew, load) for kind in kinds)


def margins(netlist, lib, period=PERIOD):
    """Clock arrival and slew of every flip-flop, and the least hold and setup slack between neighbours,
    in ns from the Liberty tables with wiring left out. Rising and falling arcs are taken at their worst."""
    library = read_liberty(Path(lib))
    unit = time_unit(library) / 1e-9
    cells = {group.names[0]: group for group in library.all("cell")}
    templates = {group.names[0]: group for group in library.all("lu_table_template")}
    module = read_verilog(netlist)
    for one in module.instances:
        if one.cell not in cells:
            raise ChainError(f"{one.name} is a {one.cell}, which {lib} does not hold")

    loads, drivers = {}, {}
    for one in module.instances:
        for pin, net in one.pins.items():
            if pin in ("Q", "X"):
                drivers[net] = one
            elif net is not None and cells[one.cell].first("pin", pin) is not None:
                loads[net] = loads.get(net, 0.0) + capacitance(cells[one.cell], pin)

    def tables(cell, output, related, kinds):
        group = next(arcs(cells[cell], output, related), None)
        if group is None:
            raise ChainError(f"{cell} has no arc from {related} to {output}")
        return {kind: lookup(group, kind, templates) for kind in kinds}

    delay = ("cell_rise", "cell_fall")
    slews = ("rise_transition", "fall_transition")
    buffer_arcs = {cell: tables(cell, "X", "A", delay + slews) for cell in BUFFERS if cell in cells}
    clock_to_q = tables(FLOP, "Q", "CLK", delay + slews)
    flop = cells[FLOP].first("pin", "D")
    constraint = {group.attributes["timing_type"]: {kind: lookup(group, kind, templates)
                                                    for kind in ("rise_constraint", "fall_constraint")}
                  for group in flop.all("timing") if group.attributes.get("related_pin") == "CLK"}

    # clock arrival and slew on each net, from CLK at time 0 with a sharp edge
    clock = {"CLK": (0.0, 0.02)}
    # buffers off the clock path, such as the reset buffers, are never reached and stay pending
    pending = [one for one in module.instances if one.cell in BUFFERS]
    while ready := [one for one in pending if one.pins.get("A") in clock]:
        for one in ready:
            arrival, slew = clock[one.pins["A"]]
            load = loads.get(one.pins["X"], 0.0)
            found = buffer_arcs[one.cell]
            clock[one.pins["X"]] = (arrival + worst(found, delay, slew / unit, load) * unit, worst(found, slews, slew / unit, load) * unit)
            pending.remove(one)

    flops = {one.name: one for one in module.instances if one.cell == FLOP}
    rows = []
    for one in flops.values():
        if one.pins["CLK"] not in clock:
            raise ChainError(f"the clock of {one.name} is not reached from CLK")
        source = drivers.get(one.pins["D"])
        if source is None or source.cell != FLOP:
            continue
        launch, launch_slew = clock[source.pins["CLK"]]
        capture, capture_slew = clock[one.pins["CLK"]]
        load = loads.get(source.pins["Q"], 0.0)
        fastest = min(interpolate(clock_to_q[kind], launch_slew / unit, load) for kind in delay) * unit
        slowest = worst(clock_to_q, delay, launch_slew / unit, load) * unit
        data_slew = worst(clock_to_q, slews, launch_slew / unit, load)
        hold = worst(constraint["hold_rising"], ("rise_constraint", "fall_constraint"), data_slew, capture_slew / unit) * unit
        setup = worst(constraint["setup_rising"], ("rise_constraint", "fall_constraint"), data_slew, capture_slew / unit) * unit
        rows.append({"from": source.name, "to": one.name, "skew": launch - capture, "clock_to_q": (fastest, slowest),
                     "hold": hold, "setup": setup,
                     "hold_slack": launch + fastest - capture - hold,
                     "setup_slack": capture + period - setup - launch - slowest})
    if not rows:
        raise ChainError(f"{netlist} has no flip-flop that feeds another")
    return clock, rows


def report(clock, rows, period):
    lines = ["clock net     arrival   slew (ns)"]
    lines += [f"{net:12} {arrival:8.3f} {slew:7.3f}" for net, (arrival, slew) in sorted(clock.items(), key=lambda item: item[1][0])]
    hold = min(rows, key=lambda row: row["hold_slack"])
    setup = min(rows, key=lambda row: row["setup_slack"])
    for kind, row in (("hold", hold), ("setup", setup)):
        lines.append(f"least {kind} slack {row[kind + '_slack']:.3f} ns, {row['from']} to {row['to']}: launch clock "
                     f"{row['skew']:+.3f} ns from capture clock, clock to Q {row['clock_to_q'][0]:.3f} to "
                     f"{row['clock_to_q'][1]:.3f} ns, {kind} {row[kind]:.3f} ns" + (f", period {period:g} ns" if kind == "setup" else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m figtox.shiftreg.chain",
                                     description="Write the shift-register chain's Verilog, or check its clock against a Liberty file.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write")
    write.add_argument("--stages", type=int, default=64)
    write.add_argument("--group", type=int, default=16)
    write.add_argument("--buffer", default="figtox_buf_4")
    write.add_argument("--out", type=Path, default=Path("block/shiftreg/shiftreg.v"))
    check = commands.add_parser("margins")
    check.add_argument("--netlist", type=Path, default=Path("block/shiftreg/shiftreg.v"))
    check.add_argument("--lib", type=Path, default=Path("lib/figtox_typ_3p3V_25C.lib"))
    check.add_argument("--period", type=float, default=PERIOD, help="clock period in ns")
    options = parser.parse_args(argv)
    try:
        if options.command == "write":
            options.out.parent.mkdir(parents=True, exist_ok=True)
            options.out.write_text(verilog(options.stages, options.group, options.buffer))
            print(f"wrote {options.out}")
            return 0
        clock, rows = margins(options.netlist, options.lib, options.period)
    except (ChainError, BlockNetError, LibertyError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    print(report(clock, rows, options.period))
    return 0 if min(min(row["hold_slack"], row["setup_slack"]) for row in rows) > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
