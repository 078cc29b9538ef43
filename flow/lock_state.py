#!/usr/bin/env python3
"""Net and flip-flop states of lo_ctrl's gate netlist in lock, as .ic lines for the power bench."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gate_netlist import OUTPUT_PINS, POWER_PINS, NetlistError, cell_ports, node, parse  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sim.ngspice import SimulationError, corner_named, header, run  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
STDCELL_SPICE = KIT / "spice/sg13g2_stdcell.spice"

# Storage nodes of the kit's flip-flop. With the clock low the slave holds Q on net5 and its complement
# on net2, and the master follows D on net4 and its complement on net6.
FLOP = "sg13g2_dfrbpq_1"
SLAVE_NODES = {"net5": True, "net2": False}
MASTER_NODES = {"net4": True, "net6": False}

# Inputs as the power bench holds them at its start, with both clocks low
HELD_INPUTS = {"clk": False, "fb4": False, "rst_n": True, "ref_ok": True, "fb_ok": True, "amp_hi": False,
               "far": False, "vc_lo": False, "vc_hi": False, "spi_sclk": False, "spi_csb": True,
               "spi_mosi": False}

CLOCK_HALF_NS = 5.714
SPI_HALF_NS = 50.0
LOCK_LIMIT = 4000


class StateError(RuntimeError):
    pass


# TESTBENCH

def plain_labels(text, instances):
    """The netlist with instance N renamed cellN, because Icarus cannot reach an escaped instance name
    that holds brackets, as the flow's register names do."""
    cells = "|".join(sorted({re.escape(cell) for cell, _, _ in instances}))
    labels = iter(enumerate(label for _, label, _ in instances))

    def rename(match):
        index, label = next(labels, (None, None))
        if label != match.group(2):
            raise StateError(f"instance {match.group(2)} is not where the netlist's parse put it")
        return f"{match.group(1)} cell{index} ("

    renamed, count = re.subn(r"^\s*(" + cells + r")\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(", rename, text, flags=re.M)
    if count != len(instances):
        raise StateError(f"renamed {count} instances of {len(instances)}")
    return renamed


def testbench(ports, instances, band, trim, ratio):
    """Icarus bench that writes the codes in manual mode, waits for lock and prints every cell output."""
    probes = []
    for index, (cell, label, pins) in enumerate(instances):
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                probes.append(f'    $display("net %s %b", "{node(net)}", dut.cell{index}.{pin});')
        if cell == FLOP:
            probes.append(f'    $display("flop %s %b", "{node(label)}", dut.cell{index}.Q);')
    ctrl = (ratio == 31) << 3 | 1 << 1    # n_sel, cal_en low for manual codes, auto_relock
    connections = ",\n    ".join(f".{port}({port})" for port in ports)
    return f"""`timescale 1ns/1ps
module lock_state_bench;
  reg clk = 1'b0, fb4 = 1'b0, rst_n = 1'b0;
  reg ref_ok = 1'b1, fb_ok = 1'b1, amp_hi = 1'b0, far = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0;
  reg spi_sclk = 1'b0, spi_csb = 1'b1, spi_mosi = 1'b0;
  wire spi_miso, hold, cp_en, far_clr, bias_en, lock;
  wire [2:0] band;
  wire [4:0] trim;
  wire [3:0] p;
  wire [1:0] cp_code;
  integer cycles;

  always #{CLOCK_HALF_NS} clk = !clk;
  initial #3.1 forever #{CLOCK_HALF_NS} fb4 = !fb4;

  lo_ctrl dut (
    {connections}
  );

  // A frame is a read bit, three address bits and twelve data bits, most significant first.
  task automatic write_register(input [2:0] address, input [11:0] data);
    reg [15:0] frame;
    integer i;
    begin
      frame = {{1'b0, address, data}};
      spi_csb = 1'b0;
      #{SPI_HALF_NS};
      for (i = 15; i >= 0; i = i - 1) begin
        spi_mosi = frame[i];
        #{SPI_HALF_NS} spi_sclk = 1'b1;
        #{SPI_HALF_NS} spi_sclk = 1'b0;
      end
      #{SPI_HALF_NS} spi_csb = 1'b1;
      #{4 * SPI_HALF_NS};
    end
  endtask

  initial begin
    #100 rst_n = 1'b1;
    write_register(3'd0, 12'd{ctrl});
    write_register(3'd1, 12'd{band});
    write_register(3'd2, 12'd{trim});
    cycles = 0;
    while (lock !== 1'b1 && cycles < {LOCK_LIMIT}) begin
      @(posedge clk);
      cycles = cycles + 1;
    end
    repeat (16) @(posedge clk);
    // The power bench starts with both clocks low, and so do the clock tree's nets here.
    @(negedge clk);
    @(negedge fb4);
    #1;
    $display("outputs band=%0d trim=%0d p=%b hold=%b cp_en=%b bias_en=%b lock=%b",
             band, trim, p, hold, cp_en, bias_en, lock);
{chr(10).join(probes)}
    $finish;
  end
endmodule
"""


def simulate(netlist_text, models, band, trim, ratio, folder):
    name, ports, instances = parse(netlist_text)
    if name != "lo_ctrl":
        raise StateError(f"the gate netlist holds module {name}, not lo_ctrl")
    bench_ports = [port for port in re.findall(r"module\s+\S+\s*\(([^)]*)\)", netlist_text)[0].split(",")]
    bench_ports = [port.strip() for port in bench_ports if port.strip()]
    bench = Path(folder) / "lock_state_bench.v"
    netlist = Path(folder) / "lo_ctrl.v"
    bench.write_text(testbench(bench_ports, instances, band, trim, ratio))
    netlist.write_text(plain_labels(netlist_text, instances))
    program = Path(folder) / "lock_state.vvp"
    compile_run = subprocess.run(["iverilog", "-g2005", "-o", str(program), str(bench), str(netlist), str(models)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise StateError(f"iverilog failed:\n{compile_run.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if result.returncode != 0:
        raise StateError(f"vvp failed:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return ports, instances, result.stdout


def cell_models(folder):
    """Functional models of the kit's cells, read from its typical Liberty by Yosys."""
    models = Path(folder) / "cell_models.v"
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {LIBERTY}; "
                             f"write_verilog -noattr {models}"], capture_output=True, text=True)
    if result.returncode != 0 or not models.exists():
        raise StateError(f"yosys could not write the cell models:\n{result.stderr[-1000:]}")
    return models


# CELL OPERATING POINTS
# The power bench forces every node of the gate netlist in its operating point, so the nodes inside
# the cells need their levels too. Each distinct cell and input vector gets one operating point at tt.

def internal_nodes(path=STDCELL_SPICE):
    """Nodes inside each standard cell that are not its ports, from the kit's SPICE file."""
    nodes, current, ports = {}, None, []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current, ports = fields[1], set(fields[2:])
            nodes[current] = []
        elif fields[0].lower().startswith(".ends"):
            current = None
        elif current and fields[0][0] in "xX":
            for net in fields[1:5]:
                if net not in ports and net not in nodes[current]:
                    nodes[current].append(net)
    return nodes


def cell_vectors(instances, nets, levels, library):
    """Distinct (cell, input pins and levels, stored state) of the instances, and each instance's key."""
    keys = {}
    for cell, label, pins in instances:
        inputs = []
        for pin in library[cell]:
            if pin in POWER_PINS or pin in OUTPUT_PINS:
                continue
            net = node(pins[pin])
            value = nets.get(net, levels.get(net))
            if value is None:
                raise StateError(f"input {pin} of {label} ({net}) has no level in lock")
            inputs.append((pin, value))
        if cell != FLOP and "Q" in pins:
            raise StateError(f"{label} is a {cell}, and only {FLOP} has its storage nodes listed")
        state = nets[node(pins["Q"])] if cell == FLOP else None
        keys[label] = (cell, tuple(inputs), state)
    return keys


def cell_levels(keys, library, inside, corner, folder):
    """Level of every internal node for each distinct key, as a fraction of vddl."""
    distinct = sorted(set(keys.values()), key=repr)
    lines = ["cell operating points for the lock state", header(corner),
             f'.include "{STDCELL_SPICE}"', "Vhigh high 0 {vddl}",
             "* Sources hold each flip-flop's slave at its state, because gmin stepping starts from zero",
             "* and a nodeset alone loses the stored level.",
             ".options rshunt=1e12 itl1=1000"]
    for index, (cell, inputs, state) in enumerate(distinct):
        given = dict(inputs)
        nodes = []
        for pin in library[cell]:
            if pin == "VDD":
                nodes.append("high")
            elif pin == "VSS":
                nodes.append("0")
            elif pin in given:
                nodes.append("high" if given[pin] else "0")
            else:
                nodes.append(f"out{index}_{pin.lower()}")
        lines.append(f"Xc{index} " + " ".join(nodes) + f" {cell}")
        if state is not None:
            for storage, follows in SLAVE_NODES.items():
                level = "{vddl}" if state == follows else "0"
                lines.append(f"Vstate{index}_{storage} xc{index}.{storage} 0 {level}")
    lines += [".control", "set num_threads=1", "op", "print all", ".endc", ".end"]
    result, _ = run("\n".join(lines) + "\n", folder, "cells")
    found = dict(re.findall(r"^(\S+) = ([-+0-9.eE]+)$", result.log, re.M))
    levels = {}
    for index, key in enumerate(distinct):
        cell, _, state = key
        levels[key] = {}
        for inner in inside[key[0]]:
            name = f"xc{index}.{inner}".lower()
            if name not in found:
                raise StateError(f"the cell operating point printed no {name}")
            levels[key][inner] = float(found[name]) / corner.vddl
        if state is not None:
            for storage, follows in MASTER_NODES.items():
                if (levels[key][storage] > 0.5) != (dict(key[1])["D"] == follows):
                    raise StateError(f"{cell} with the clock low does not pass D to its master")
    return levels


# INITIAL CONDITIONS

def initial_conditions(ports, instances, output, instance, band, trim, ratio, folder):
    """The .ic lines, after checking that the logic reached lock at the given codes.

    Ports keep their own names, so the deck must give the instance's nets the names of its ports.
    """
    found = re.search(r"^outputs band=(\d+) trim=(\d+) p=([01]{4}) hold=(\S) cp_en=(\S) bias_en=(\S) lock=(\S)",
                      output, re.M)
    if not found:
        raise StateError("the gate-level run printed no outputs")
    seen = found.groups()
    wanted = (str(band), str(trim), "1111" if ratio == 31 else "1110", "0", "1", "1", "1")
    if seen != wanted:
        raise StateError(f"the gate-level run ended at band, trim, p, hold, cp_en, bias_en, lock = {seen}, "
                         f"not the lock state {wanted}")
    nets, flops = {}, {}
    for kind, name, value in re.findall(r"^(net|flop) (\S+) (\S+)$", output, re.M):
        if value not in ("0", "1"):
            raise StateError(f"{kind} {name} is {value} in lock")
        (nets if kind == "net" else flops)[name] = value == "1"
    expected = [node(label) for cell, label, _ in instances if cell == FLOP]
    if sorted(flops) != sorted(expected):
        raise StateError(f"the gate-level run reported {len(flops)} flip-flops of {len(expected)}")

    library = cell_ports(STDCELL_SPICE)
    keys = cell_vectors(instances, nets, HELD_INPUTS, library)
    levels = cell_levels(keys, library, internal_nodes(), corner_named("tt"), folder)

    lines = []
    for net, value in sorted(nets.items()):
        path = net if net in ports else f"{instance}.{net}"
        lines.append(f"v({path})={{{'vddl' if value else 0}}}")
    for cell, label, _ in instances:
        for inner, fraction in levels[keys[label]].items():
            lines.append(f"v({instance}.x{node(label)}.{inner})={{vddl*{fraction:.4f}}}")
    return "\n".join(f".ic {line}" for line in lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--instance", default="xlogic")
    parser.add_argument("--band", type=int, default=1)
    parser.add_argument("--trim", type=int, default=11)
    parser.add_argument("--ratio", type=int, choices=(30, 31), default=31)
    arguments = parser.parse_args()
    try:
        if not 0 <= arguments.band <= 7 or not 0 <= arguments.trim <= 31:
            raise StateError("band must be 0 to 7 and trim 0 to 31")
        text = arguments.verilog.read_text()
        with tempfile.TemporaryDirectory() as folder:
            models = cell_models(folder)
            codes = (arguments.band, arguments.trim, arguments.ratio)
            ports, instances, output = simulate(text, models, *codes, folder)
            lines = initial_conditions(ports, instances, output, arguments.instance, *codes, folder)
    except (OSError, NetlistError, SimulationError, StateError) as exc:
        print(f"lock_state: {exc}", file=sys.stderr)
        return 1
    arguments.output.write_text(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
