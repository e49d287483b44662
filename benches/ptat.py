"""ptat_gen bench: start-up and leak on the cell, loop gain on a copy broken at the ratio devices' gates."""

import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "ptat_gen"
OPEN_CELL = "ptat_gen_open"
RATIO_DEVICES = ("xm2a", "xm2b")
OPEN_GATE = "loop_gate"
PORTS = ("vdd", "0", "vptat", "vcas", "rdy")
COMPARED = ("n1", "n2", "x", "vb")
TOLERANCE = 0.01
STOP = 12e-3

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$", re.MULTILINE)
END_STATE = re.compile(r"^\s*end_state\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"transient op started|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|^\s*error\b(?!:\s+measure)|no such vector|unable to find definition",
                     re.IGNORECASE | re.MULTILINE)

FIGURES = ("settle_us", "rdy_us", "leak_pct", "vptat_mv", "vcas_drop_mv", "idd_na")
STARTUP_FIGURES = ("settle_us", "leak_pct", "vptat_mv", "vcas_drop_mv", "idd_na")

LOADS = """\
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
vtail tail 0 dc 0.7 pwl(0 0 100u 0.7)
xload ld vptat tail tail sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
vld ld 0 dc 0.1 pwl(0 0 100u 0.1)
vcs csrc 0 dc {vdd-0.25} pwl(0 0 100u {vdd-0.25})
xcas1 cd1 vcas csrc csrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcas2 cd2 vcas csrc csrc sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vcd1 cd1 0 dc 0.15 pwl(0 0 100u 0.15)
vcd2 cd2 0 dc 0.15 pwl(0 0 100u 0.15)
"""

# the vptat load is a comparator input pmos with its source near vptat + 0.4 v, and
# the vcas loads are the two sensing cascodes; every source ramps from 0 v, so the
# start-up run's operating point is the trivial one; the loads follow the generator
# in both decks, so that a mismatch sample draws the same devices in the same order
STARTUP_DECK = """\
ptat_gen start-up after a supply ramp, leak and bias figures
.include {header}
.include {netlist}
xdut vdd 0 vptat vcas rdy ptat_gen
{loads}
.control
set num_threads=1
let bad = 0

save v(vdd) v(vptat) v(vcas) v(rdy) i(vdd) @n.xdut.xs2.nsg13_lv_pmos[ids] @n.xdut.xp1.nsg13_lv_pmos[ids] {saves}
tran 0.1u {stop}
let vfinal = -1
let ifinal = 1
let iinj = 1
let iloop = 0
let vcas_final = -1
let vdd_final = -1
meas tran vdd_final avg v(vdd) from=11m to=12m
let vmid = vdd_final / 2
meas tran vfinal avg v(vptat) from=11m to=12m
meas tran vcas_final avg v(vcas) from=11m to=12m
meas tran ifinal avg i(vdd) from=10m to=12m
meas tran iinj avg @n.xdut.xs2.nsg13_lv_pmos[ids] from=11m to=12m
meas tran iloop avg @n.xdut.xp1.nsg13_lv_pmos[ids] from=11m to=12m
if ( vfinal le 0 )
  let bad = bad + 1
end
if ( vdd_final le 0 )
  let bad = bad + 1
end
if ( abs(iloop) le 0 )
  let bad = bad + 1
end

* vptat settling: last sample outside 1 % of its final value
let outside = abs(v(vptat) - vfinal) gt 0.01 * vfinal
let tout = time * outside
let tlast = vecmax(tout)
let settle = (tlast - 100u) * 1e6
if ( tlast ge 11m )
  let bad = bad + 1
end
if ( settle lt 0 )
  let settle = 0
end

* ready: first rise through half the final supply, and no fall afterwards
* a rise before the end of the ramp counts as zero
let trdy = -1
meas tran trdy when v(rdy)=$&vmid rise=1
let rdy_low = 0
let rdy_min = -1
if ( trdy gt 0 )
  let trdy_after = trdy + 1e-6
  meas tran rdy_min min v(rdy) from=$&trdy_after to={stop}
  if ( rdy_min lt vmid )
    let rdy_low = 1
  end
end

* end state of every node, for the loop-gain copy
{finds}
if ( bad eq 0 )
  echo "settle_us = $&settle"
  if ( trdy gt 0 )
    if ( rdy_low eq 0 )
      let rdy_us = (trdy - 100u) * 1e6
      if ( rdy_us lt 0 )
        let rdy_us = 0
      end
      echo "rdy_us = $&rdy_us"
    end
  end
  let leak_pct = 100 * abs(iinj) / abs(iloop)
  echo "leak_pct = $&leak_pct"
  let vptat_mv = vfinal * 1e3
  echo "vptat_mv = $&vptat_mv"
  let vcas_drop_mv = (vdd_final - vcas_final) * 1e3
  echo "vcas_drop_mv = $&vcas_drop_mv"
  let idd_na = -ifinal * 1e9
  echo "idd_na = $&idd_na"
end
.endc
.end
"""

LOOP_DECK = """\
ptat_gen loop gain, the loop broken at the gates of the ratio devices
.include {header}
.include {copy}
xdut vdd 0 vptat vcas rdy {gate} {open_cell}
vgate {gate} 0 dc {gate_volts} ac 1
{loads}
* the moved gates' load on the copy's own node, the other terminals at the cell's voltages
{gate_loads}
{nodesets}
.control
set num_threads=1
op
{prints}
ac dec 20 1m 1g
let gain = db(v(xdut.{node})) - db(v({gate}))
let gain_max = 1000
meas ac gain_max max gain
echo "loop_gain_db = $&gain_max"
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(" $")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_lines(text, name=CELL):
    """The lines of one subcircuit, from its .subckt line to its .ends, as written."""
    found = []
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise BenchError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {inside[0]}")
            if len(words) < 2:
                raise BenchError("a .subckt line has no name")
            inside = (words[1], [line])
        elif inside is not None:
            inside[1].append(line)
            if keyword == ".ends":
                if inside[0].lower() == name.lower():
                    found.append(inside[1])
                inside = None
    if inside is not None:
        raise BenchError(f"subcircuit {inside[0]} has no .ends")
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    if len(found) > 1:
        raise BenchError(f"subcircuit {name} is defined {len(found)} times")
    return found[0]


def element_nodes(line):
    """The nodes of one element line (subcircuit instance, capacitor or resistor)."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise BenchError(f"instance line too short: {line}")
        return plain[:-1]
    if kind in "crlv":
        if len(words) < 3:
            raise BenchError(f"element line too short: {line}")
        return words[1:3]
    raise BenchError(f"unexpected element in {CELL}: {line}")


def open_copy(text):
    """The cell's subcircuit with the ratio devices' gates on a new port, and the node they left."""
    lines = subckt_lines(text)
    header = lines[0].split()
    ports = header[2:]
    if len(ports) != len(PORTS):
        raise BenchError(f"{CELL} has {len(ports)} ports, the bench wires {len(PORTS)}")
    body = lines[1:-1]
    if any(OPEN_GATE.lower() in [node.lower() for node in element_nodes(line)] for line in body):
        raise BenchError(f"{CELL} already has a node {OPEN_GATE}")
    copy = [" ".join([header[0], OPEN_CELL, *ports, OPEN_GATE])]
    gates = {}
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name in RATIO_DEVICES:
            if name in gates:
                raise BenchError(f"{name} appears twice in {CELL}")
            nodes = element_nodes(line)
            if len(nodes) != 4:
                raise BenchError(f"{name} is not a four-terminal device: {line}")
            gates[name] = words[2]
            words[2] = OPEN_GATE
            copy.append(" ".join(words))
        else:
            copy.append(line)
    copy.append(lines[-1])
    missing = [name for name in RATIO_DEVICES if name not in gates]
    if missing:
        raise BenchError(f"{CELL} has no {', '.join(missing)}")
    if len({gate.lower() for gate in gates.values()}) != 1:
        raise BenchError(f"the ratio devices' gates differ: {gates}")
    return "\n".join(copy) + "\n", gates[RATIO_DEVICES[0]].lower()


def gate_loads(text, state):
    """Stand-ins for the moved gates on the copy's own node, their other terminals held at the cell's voltages."""
    lines = subckt_lines(text)
    nets = port_nodes(text)
    held = {}
    cards = []
    for line in lines[1:-1]:
        words = line.split()
        name = words[0].lower()
        if name not in RATIO_DEVICES:
            continue
        nodes = []
        for position, node in enumerate(words[1:5]):
            node = node.lower()
            if position == 1:
                nodes.append(f"xdut.{node}")
            elif node in nets:
                nodes.append(nets[node])
            else:
                if node not in state:
                    raise BenchError(f"no end state for node {node} of {name}")
                held.setdefault(node, f"held_{node}")
                nodes.append(held[node])
        cards.append(" ".join([f"xload_{name}", *nodes, *words[5:]]))
    cards += [f"vheld_{node} {net} 0 {state[node]:.9g}" for node, net in held.items()]
    return "\n".join(cards)


def inner_nodes(text):
    """The cell's own nodes, ports excluded, in order of appearance."""
    lines = subckt_lines(text)
    ports = {port.lower() for port in lines[0].split()[2:]}
    seen = []
    for line in lines[1:-1]:
        for node in element_nodes(line):
            node = node.lower()
            if node not in ports and node != "0" and node not in seen:
                seen.append(node)
    return seen


def port_nodes(text):
    """The bench's nets, by the cell's port names."""
    ports = subckt_lines(text)[0].split()[2:]
    return {port.lower(): net for port, net in zip(ports, PORTS)}


def parse_figures(text, names):
    """The named figures that a deck printed, each at most once."""
    figures = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in figures:
            raise BenchError(f"{name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value!r} is not a number") from None
    return figures


def parse_end_state(text):
    """Node voltages at the end of the start-up run."""
    state = {}
    for node, value in END_STATE.findall(text):
        try:
            state[node] = float(value)
        except ValueError:
            raise BenchError(f"end state of {node} is {value!r}") from None
    return state


def failures(text):
    """The lines of a log that void a run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def op_differences(cell, copy, nodes=COMPARED, tolerance=TOLERANCE):
    """Nodes where the broken copy's operating point is off the cell's by more than the tolerance."""
    differ = {}
    for node in nodes:
        if node not in cell or node not in copy:
            differ[node] = (cell.get(node), copy.get(node))
        elif abs(copy[node] - cell[node]) > tolerance * max(abs(cell[node]), 0.01):
            differ[node] = (cell[node], copy[node])
    return differ


def run(deck, name, workdir):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    problems = failures(log)
    if result.returncode != 0:
        problems.insert(0, f"ngspice exited with {result.returncode}")
    return log, problems


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = Path(netlist).read_text()
    copy, node = open_copy(text)
    nodes = inner_nodes(text)
    nets = port_nodes(text)
    (workdir / "ptat_gen_open.spice").write_text(copy)

    # start-up on the cell
    probes = [f"xdut.{inner}" for inner in nodes] + [net for net in nets.values() if net != "0"]
    finds = []
    for index, probe in enumerate(probes):
        finds.append(f"let end_{index} = -1e3\nmeas tran end_{index} find v({probe}) at={0.999 * STOP:g}\n"
                     f"echo \"end_state {probe} $&end_{index}\"")
    startup = STARTUP_DECK.format(header=header, netlist=netlist, loads=LOADS, stop=f"{STOP:g}",
                                  saves=" ".join(f"v({probe})" for probe in probes), finds="\n".join(finds))
    log, problems = run(startup, "startup", workdir)
    figures = parse_figures(log, FIGURES)
    state = parse_end_state(log)
    failed = bool(problems) or any(name not in figures for name in STARTUP_FIGURES)
    for problem in problems[:5]:
        print(f"startup: {problem}", file=sys.stderr)

    # loop gain on the broken copy, its gate held at the cell's own end state
    gain = None
    startup_failed = failed
    cell_state = {probe.split(".", 1)[1]: value for probe, value in state.items() if probe.startswith("xdut.")}
    if node not in cell_state or not all(probe in state for probe in probes):
        print("loop: the start-up run gave no end state", file=sys.stderr)
        failed = True
    else:
        nodesets = [f".nodeset v({probe})={value:.9g}" for probe, value in state.items()]
        prints = [f"echo \"op_state {inner} $&v(xdut.{inner})\"" for inner in COMPARED]
        loop = LOOP_DECK.format(header=header, copy="ptat_gen_open.spice", gate=OPEN_GATE, open_cell=OPEN_CELL,
                                gate_volts=f"{cell_state[node]:.9g}", loads=LOADS, node=node,
                                gate_loads=gate_loads(text, cell_state),
                                nodesets="\n".join(nodesets), prints="\n".join(prints))
        log, problems = run(loop, "loop", workdir)
        copy_state = {name: float(value) for name, value in
                      re.findall(r"^\s*op_state\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)}
        differ = op_differences(cell_state, copy_state)
        loop_figures = parse_figures(log, ("loop_gain_db",))
        for problem in problems[:5]:
            print(f"loop: {problem}", file=sys.stderr)
        for inner, (cell_value, copy_value) in differ.items():
            print(f"loop: {inner} is {copy_value} in the broken copy and {cell_value} in the cell", file=sys.stderr)
        gain = loop_figures.get("loop_gain_db")
        if problems or differ or gain is None or not gain < 1000 or startup_failed:
            failed = True
            gain = None

    if gain is not None:
        print(f"loop_gain_db = {gain:.4f}")
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ptat: {error}", file=sys.stderr)
        sys.exit(1)
