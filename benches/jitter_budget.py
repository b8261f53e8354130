# ============================================================================
# jitter_budget.py       jitter and ripple shares of every block
# ============================================================================

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench                                         # noqa: E402
from bausel import blocks, cornerfit, edgenoise, measure, noise    # noqa: E402
from bausel.phase import LoopModel                                  # noqa: E402
from bausel.spice import SimulationError, bench_corner, log_cpu, run_deck  # noqa: E402
from div import ring_stand_in                                       # noqa: E402
from junction import junction_terms                                 # noqa: E402

# ----------------------------------------------------------------------------
# Bench constants
# ----------------------------------------------------------------------------

N_JITTER     = 20
P_KICK       = 5              # shortest fb period, the same output register path as P = 10
KICK_CHARGE  = 0.02e-15       # 0.04 fC moved no node's jitter by more than 2.2 %
KICK_WIDTH   = 2e-12
STEP         = 1e-12
BASE_STOP    = 7e-9
SETTLE       = 1.5e-9         # the first fb_clk edge comes 2.4 ns after the reset release
RELEASE      = 0.3e-9
QUIET_SHARE  = 0.05           # of the largest kicked shift, allowed on an event without a kick
PFD_PERIOD   = 0.3e-9         # the pfd's last node crossing comes 81 ps after the edges
PFD_FIRST    = 0.6e-9
PFD_BASE     = 8
PFD_SETTLE   = 3
RIPPLE       = model_bench.RIPPLE
RIPPLE_HZ    = model_bench.RIPPLE_HZ
RING_SPAN    = 0.8e-9

# Every node of the buffer, div2 and pfd is kicked. Of divp only the output
# register and its clock path are, because the counter's own flip-flops
# settle a whole d2 period before the terminal count's edge.

CHAIN = {
    "buffer": dict(instance="xbuf", cell="buffer", nets=["inp", "inn", "oe", "vdd", "clk_out", "vdd", "0"],
                   outputs=["out"], event="clk_out", window=(-80e-12, 5e-12)),
    "div2":   dict(instance="xdiv2", cell="div2", nets=["inp", "inn", "d2", "d2b", "vdd", "0"],
                   outputs=["out", "outb"], event="d2", window=(-80e-12, 5e-12)),
    "divp":   dict(instance="xdivp", cell="divp",
                   nets=["d2", "p0", "p1", "p2", "p3", "rstb", "fb", "vdd", "0"],
                   outputs=["out"], event="fb", window=(-70e-12, 5e-12),
                   nodes=["ckb", "ck", "ar", "xr", "yr", "br", "sr", "cr", "srb", "out"]),
}
PFD = dict(instance="xpfd", cell="pfd", nets=["ref_clk", "fb", "hold", "up", "upb", "dn", "dnb",
                                              "vdd", "0"],
           outputs=["up", "upb", "dn", "dnb"], window=(-10e-12, 120e-12))

# ----------------------------------------------------------------------------
# Model bench log
# ----------------------------------------------------------------------------

SHARE_LINE  = re.compile(r"^\s+(ring|biasgen|pump_int|pump_prop)\s+([\d.]+) ps rms")
POINT_LINE  = re.compile(rf"^N {N_JITTER}: band (\d+), .* vbp ([\d.]+) V, vbn ([\d.]+) V$")
SUPPLY_LINE = re.compile(r"^supply: ring and biasgen (\S+) GHz/V, .*peak parts "
                         r"ring and biasgen ([\d.]+) ps, pump_int ([\d.]+) ps, "
                         r"pump_prop ([\d.]+) ps$")
FIGURE_LINE = re.compile(r"^(rj_ps|dj_ps) = ([\d.]+)$")
KICK_LINE   = re.compile(r"^kick run: ([\d.]+) GHz, df/dvbp (\S+) GHz/V, df/dvbn (\S+) GHz/V")


def read_model_log(text):
    """Corner fit, N = 20 bias, rj and dj parts and totals printed by the model bench."""
    found = dict(shares={})
    for line in text.splitlines():
        if line.startswith("corner fit: "):
            try:
                found["fit"] = json.loads(line[len("corner fit: "):])
            except json.JSONDecodeError as error:
                raise ValueError(f"garbled corner fit: {error}") from None
        elif (match := SHARE_LINE.match(line)):
            found["shares"][match.group(1)] = float(match.group(2)) * 1e-12
        elif (match := POINT_LINE.match(line)):
            found["point"] = dict(band=int(match.group(1)), vbp=float(match.group(2)),
                                  vbn=float(match.group(3)))
        elif (match := SUPPLY_LINE.match(line)):
            found["supply"] = dict(k_supply=float(match.group(1)) * 1e9,
                                   ring_biasgen=float(match.group(2)) * 1e-12,
                                   pump_int=float(match.group(3)) * 1e-12,
                                   pump_prop=float(match.group(4)) * 1e-12)
        elif (match := FIGURE_LINE.match(line)):
            found[match.group(1)] = float(match.group(2)) * 1e-12
        elif (match := KICK_LINE.match(line)):
            found["f_out"] = float(match.group(1)) * 1e9
    missing = [key for key in ("fit", "point", "supply", "rj_ps", "dj_ps", "f_out")
               if key not in found]
    missing += [name for name in ("ring", "biasgen", "pump_int", "pump_prop")
                if name not in found["shares"]]
    if missing:
        raise ValueError(f"model bench log lacks {', '.join(missing)}")
    fit = found["fit"]
    try:
        point = fit["operating_points"][str(N_JITTER)]
        found["point"].update(vctl=float(point["vctl_v"]))
        found["i_int"] = float(fit["i_int_by_n_a"][str(N_JITTER)])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"corner fit has no operating point or I_i at N = {N_JITTER}") from None
    if found["point"]["band"] != int(point["band"]):
        raise ValueError("the N = 20 band line and the corner fit differ")
    return found

# ----------------------------------------------------------------------------
# Instances and their nets
# ----------------------------------------------------------------------------


def instance_nets(netlist_text, block):
    """Cell node to top-level net, for the ports and internal nodes of one instance."""
    ports, internal = edgenoise.subckt_nodes(netlist_text, block["cell"])
    if len(ports) != len(block["nets"]):
        raise SimulationError(f"{block['cell']} has {len(ports)} ports, the deck gives "
                              f"{len(block['nets'])}")
    nets = dict(zip(ports, block["nets"]))
    nets.update({node: f"{block['instance']}.{node}" for node in internal})
    return {node: net for node, net in nets.items() if net not in ("vdd", "0")}


def kicked_nodes(nets, block):
    """The nodes a block's kicks go to, its outputs and internal nodes unless it lists them."""
    names = block.get("nodes") or [node for node, net in nets.items()
                                   if node in block["outputs"]
                                   or net.startswith(block["instance"] + ".")]
    missing = [name for name in names if name not in nets]
    if missing:
        raise SimulationError(f"{block['cell']} has no node {', '.join(missing)}")
    return {name: nets[name] for name in names}

# ----------------------------------------------------------------------------
# Chain of the ring's loads
# ----------------------------------------------------------------------------
# The ring stand-in of the divider bench drives div2 and the buffer, and
# divp runs at P = 5 with fb_clk loaded by a copy of the pfd's fb input.


def chain_deck(corner, f_out, tstop, vdd, vectors, kicks=()):
    bits = blocks.logic_sources(0, p_code=P_KICK, pulses={})
    bits = [line for line in bits if line.startswith(("v_p", "r_p", "v_oe", "r_oe"))]
    lines = ["* ring loads for the jitter budget", f".include {corner.header}",
             f".include {corner.netlist}", ".options method=trap rshunt=1e10",
             f"vsupply vdd 0 {vdd:.5f}",
             ring_stand_in(vdd, f_out).rstrip("\n")]
    lines += bits
    lines += [f"vrst rstb_drv 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 20e-12:.3e} {vdd:.5f})",
              "rrst rstb_drv rstb 200",
              "xdiv2 inp inn d2 d2b vdd 0 div2",
              "xdivp d2 p0 p1 p2 p3 rstb fb vdd 0 divp",
              f"nlp fb_stack fb vdd vdd pmos_lvt l=20n nfin=2 {junction_terms('pfet', 2)}",
              f"nln fb_foot fb 0 0 nmos_lvt l=20n nfin=2 {junction_terms('nfet', 2)}",
              "xbuf inp inn oe vdd clk_out vdd 0 buffer",
              "cload clk_out 0 20f", f".ic {blocks.buffer_state('xbuf.')}"]
    lines += [f"cw_{net} {net} 0 {{cwire}}" for net in ("d2", "fb", "fb_stack", "fb_foot",
                                                         "clk_out")]
    for index, (net, times) in enumerate(kicks):
        lines += [f"ikick{index} 0 {net} {edgenoise.kick_pwl(times, KICK_CHARGE, KICK_WIDTH)}"]
    lines += blocks.control_block("waves.txt", tstop, STEP, vectors)
    return lines


def run(lines, label, tstop):
    result = run_deck("\n".join(lines) + "\n", blocks.run_dir(label), label)
    log_cpu(label, result, steps=int(tstop / STEP))
    return result

# ----------------------------------------------------------------------------
# Periodic events
# ----------------------------------------------------------------------------


def periodic(events, period, start, stop):
    """Event times from start to stop, extended from a settled periodic base run."""
    events = np.asarray(events, dtype=float)
    events = events[events > start]
    if events.size < 2:
        raise SimulationError(f"{events.size} settled events in the base run")
    spread = np.max(np.abs(events - events[0] - period * np.arange(events.size)))
    if spread > 1e-15:
        raise SimulationError(f"base events are not periodic: {spread:.2e} s off")
    count = int((stop - events[0]) / period) + 1
    return events[0] + period * np.arange(count)


def bias_at(waves, nets, times):
    t = waves["time"]
    return {net: np.interp(times, t, waves[f"v({net})"]) for net in nets}

# ----------------------------------------------------------------------------
# Node noise at the kick times
# ----------------------------------------------------------------------------
# Every node of the cell is held at its bias of the moment, so the current
# into a node's source is that node's short-circuit noise current.


def node_noise(corner, block, nets, node, biases, label):
    held = list(nets.items())
    ports = " ".join(net for net in block["nets"])
    lines = [f"* {block['cell']} node noise", f".include {corner.header}",
             f".include {corner.netlist}", ".options method=trap rshunt=1e10",
             f"vsupply vdd 0 dc {corner.vdd:.5f} ac 1",
             f"{block['instance']} {ports} {block['cell']}"]
    lines += [f"vh{index} {net} 0 dc {biases[net][0]:.6f}" for index, (_, net) in enumerate(held)]
    sense = [index for index, (name, _) in enumerate(held) if name == node][0]
    lines += [f"hsense sense 0 vh{sense} 1", ".control", "set numdgt=8"]
    points = len(biases[held[0][1]])
    for point in range(points):
        lines += [f"alter vh{index} dc = {biases[net][point]:.6f}"
                  for index, (_, net) in enumerate(held)]
        lines += [f"noise v(sense) vsupply {model_bench.NOISE_SWEEP}",
                  f"setplot noise{2 * point + 1}",
                  f"let s{point} = onoise_spectrum", f"let f{point} = frequency"]
        for k in range(model_bench.NOISE_FREQS.size):
            lines += [f"print f{point}[{k}]", f"print s{point}[{k}]"]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", blocks.run_dir(label), "noise")
    return edgenoise.sample_spectra(result.values, points, model_bench.NOISE_FREQS), result.cpu_s

# ----------------------------------------------------------------------------
# Kick plan and sensitivities
# ----------------------------------------------------------------------------


def crossings_of(block, kicked, waves, event, vdd):
    found = []
    for node, net in kicked.items():
        found += edgenoise.node_crossings(node, waves["time"], waves[f"v({net})"], event,
                                          block["window"], vdd)
    return found


def requests_for(group, crossings):
    return [(group, crossing.node, offset) for crossing in crossings
            for offset in edgenoise.kick_offsets(crossing)]


def kick_lines(kicks, nets_of):
    by_net = {}
    for kick in kicks:
        by_net.setdefault(nets_of[kick.group][kick.node], []).append(kick.time)
    return list(by_net.items())


def samples_from(kicks, shifts, noise_by_node):
    """NodeSamples of one group from its kicks, their shifts and the node noise tables."""
    grouped = {}
    for kick, shift in zip(kicks, shifts):
        grouped.setdefault(kick.node, []).append((kick.offset, shift / KICK_CHARGE))
    samples = []
    for node, pairs in grouped.items():
        offsets, sensitivity = zip(*pairs)
        freqs, table = noise_by_node[node]
        samples.append(edgenoise.NodeSamples(node, np.array(offsets), np.array(sensitivity),
                                             freqs, table))
    return samples


def chain_budget(corner, netlist_text, f_out, loop, f):
    vdd = corner.vdd
    nets = {group: instance_nets(netlist_text, block) for group, block in CHAIN.items()}
    kicked = {group: kicked_nodes(nets[group], block) for group, block in CHAIN.items()}
    vectors = sorted({f"v({net})" for table in nets.values() for net in table.values()}
                     | {"v(clk_out)", "v(d2)", "v(fb)"})
    base = run(chain_deck(corner, f_out, BASE_STOP, vdd, vectors), "chain_base", BASE_STOP)
    waves = base.waves()
    t = waves["time"]
    periods = {"buffer": 1 / f_out, "div2": 2 / f_out, "divp": 2 * P_KICK / f_out}
    base_events = {group: measure.crossings(t, waves[f"v({block['event']})"], vdd / 2, "rise")
                   for group, block in CHAIN.items()}

    # kick plan from the last settled events of the base run
    requests, reference = [], {}
    for group in ("divp", "div2", "buffer"):
        block = CHAIN[group]
        events = base_events[group][base_events[group] > SETTLE]
        reference[group] = events[-1] if events[-1] + block["window"][1] < t[-1] else events[-2]
        found = crossings_of(block, kicked[group], waves, reference[group], vdd)
        requests += requests_for(group, found)
        print(f"{group}: {len(found)} crossings on {len({c.node for c in found})} of "
              f"{len(kicked[group])} nodes, {len(requests_for(group, found))} kicks")
    horizon = BASE_STOP + 2 * P_KICK / f_out * len(requests)
    events = {group: periodic(base_events[group], periods[group], SETTLE, horizon)
              for group in CHAIN}
    kicks = edgenoise.place_kicks(requests, events, start=SETTLE)
    tstop = max(kick.time for kick in kicks) + 100e-12
    print(f"chain kicks: {len(kicks)} in {tstop * 1e9:.1f} ns")

    kicked_run = run(chain_deck(corner, f_out, tstop, vdd, ["v(clk_out)", "v(d2)", "v(fb)"],
                                kick_lines(kicks, kicked)), "chain_kicks", tstop)
    kicked_waves = kicked_run.waves()
    cpu = base.cpu_s + kicked_run.cpu_s

    # shifts, noise and each block's share
    results = {}
    for group, block in CHAIN.items():
        mine = [kick for kick in kicks if kick.group == group]
        expected = events[group][events[group] < tstop - 20e-12]
        got = measure.crossings(kicked_waves["time"], kicked_waves[f"v({block['event']})"],
                                vdd / 2, "rise")
        got = got[got > SETTLE]
        shifts, quiet = shifts_checked(group, expected, got, [kick.event for kick in mine],
                                       kick_spans(kicks))
        noise_by_node, noise_cpu = group_noise(corner, group, block, nets[group], mine, waves,
                                               reference[group])
        cpu += noise_cpu
        samples = samples_from(mine, shifts, noise_by_node)
        rate = f_out if group == "buffer" else model_bench.F_REF
        psd = edgenoise.event_psd(f, samples, rate)
        if group != "buffer":
            psd = edgenoise.input_referred_to_output(loop, f, psd)
        results[group] = dict(samples=samples, psd=psd, rate=rate,
                              check=f"events without a kick within {quiet * 1e15:.2f} fs")
    return results, cpu


def shifts_checked(group, expected, got, indices, spans):
    """Shifts of the kicked events, and the largest shift of the events no kick reaches.

    An event inside another block's kick span is left out of the check,
    because a kick in div2 reaches clk_out through the shared ring node by a
    few percent of its own shift.
    """
    count = min(expected.size, got.size)
    if count < max(indices) + 1:
        raise SimulationError(f"{group}: {got.size} events in the kicked run")
    shifts = got[:count] - expected[:count]
    kicked = shifts[indices]
    clear = np.array([index not in set(indices)
                      and not any(low <= expected[index] <= high for low, high in spans)
                      for index in range(count)])
    largest = float(np.max(np.abs(shifts[clear]))) if clear.any() else 0.0
    if largest > QUIET_SHARE * float(np.max(np.abs(kicked))):
        raise SimulationError(f"{group}: an event without a kick moved by {largest:.3e} s, "
                              f"against {np.max(np.abs(kicked)):.3e} s kicked")
    return kicked, largest


def carried_shifts(shifts, cycles):
    """Shift of each kicked cycle less that of the cycle before it, and the largest carry.

    The cycle before each kicked one carries what earlier kicks left. The
    change from it to the cycle after the kick bounds the error of taking it
    off, and must stay within QUIET_SHARE of the largest kicked shift.
    """
    shifts = np.asarray(shifts, dtype=float)
    cycles = np.asarray(cycles, dtype=int)
    if cycles.size == 0 or cycles.min() < 1 or cycles.max() + 1 >= shifts.size:
        raise SimulationError("every kicked cycle needs a cycle without a kick on each side")
    if np.any(np.isin(cycles - 1, cycles)) or np.any(np.isin(cycles + 1, cycles)):
        raise SimulationError("two kicked cycles are neighbours")
    own = shifts[cycles] - shifts[cycles - 1]
    change = float(np.max(np.abs(shifts[cycles + 1] - shifts[cycles - 1])))
    carry = float(np.max(np.abs(shifts[cycles - 1])))
    if change > QUIET_SHARE * float(np.max(np.abs(own))):
        raise SimulationError(f"the carry between kicks moved by {change:.3e} s, against "
                              f"{np.max(np.abs(own)):.3e} s kicked")
    return own, carry


def kick_spans(kicks, guard=20e-12):
    return [(min(kick.time, kick.time - kick.offset) - guard,
             max(kick.time, kick.time - kick.offset) + guard) for kick in kicks]


def group_noise(corner, group, block, nets, kicks, waves, reference):
    by_node, cpu = {}, 0.0
    for node in sorted({kick.node for kick in kicks}):
        offsets = [kick.offset for kick in kicks if kick.node == node]
        biases = bias_at(waves, nets.values(), reference + np.array(offsets))
        table, seconds = node_noise(corner, block, nets, node, biases,
                                    f"noise_{group}_{node}")
        cpu += seconds
        by_node[node] = (model_bench.NOISE_FREQS, table)
    print(f"cpu {group} node noise: {cpu:.1f} s cpu over {len(by_node)} decks")
    return by_node, cpu

# ----------------------------------------------------------------------------
# pfd and pump
# ----------------------------------------------------------------------------
# ref and fb rise together, as in lock, and the event is pump_int's charge
# in each cycle referred to time through I_i. The pump's bias comes from
# held vbn, vctl and vbp.


def pfd_deck(corner, point, edges, tstop, vdd, vectors, kicks=()):
    lines = ["* pfd and pump for the jitter budget", f".include {corner.header}",
             f".include {corner.netlist}", ".options method=trap rshunt=1e10",
             f"vsupply vdd 0 {vdd:.5f}"]
    lines += blocks.logic_sources(point["band"])
    reference = blocks.reference_pwl(edges, vdd, period=PFD_PERIOD)
    lines += reference + [reference[0].replace("vref ref_src", "vfb fb_src"), "rfb fb_src fb 50"]
    lines += [f"vctl_src vctl 0 {point['vctl']:.5f}", f"vbp_src vbp 0 {point['vbp']:.5f}",
              f"vbn_src vbn 0 {point['vbn']:.5f}",
              "xpfd ref_clk fb hold up upb dn dnb vdd 0 pfd",
              "vint vctl pump_int 0", "vprop vbp pump_prop 0",
              "xpump up upb dn dnb pump_int pump_prop vbn hold band0 band1 band2 vdd 0 pump"]
    for index, (net, times) in enumerate(kicks):
        lines += [f"ikick{index} 0 {net} {edgenoise.kick_pwl(times, KICK_CHARGE, KICK_WIDTH)}"]
    lines += blocks.control_block("waves.txt", tstop, STEP, vectors)
    return lines


def cycle_charges(waves, edges):
    t, current = waves["time"], waves["i(vint)"]
    charges = []
    for edge in edges:
        inside = (t >= edge - 0.1 * PFD_PERIOD) & (t <= edge + 0.9 * PFD_PERIOD)
        if np.count_nonzero(inside) < 10:
            raise SimulationError(f"no pump current samples in the cycle at {edge:.3e} s")
        charges.append(float(np.trapezoid(current[inside], t[inside])))
    return np.array(charges)


def pfd_edges(count):
    return PFD_FIRST + PFD_PERIOD * np.arange(count)


def pfd_budget(corner, netlist_text, point, i_int, loop, f):
    vdd = corner.vdd
    block = PFD
    nets = instance_nets(netlist_text, block)
    kicked = kicked_nodes(nets, block)
    vectors = sorted({f"v({net})" for net in nets.values()} | {"i(vint)"})
    edges = pfd_edges(PFD_BASE)
    tstop = edges[-1] + PFD_PERIOD * 0.95
    first = run(pfd_deck(corner, point, edges, tstop, vdd, vectors), "pfd_bias", tstop)
    waves = first.waves()
    reference = edges[-2]
    found = crossings_of(block, kicked, waves, reference, vdd)
    requests = requests_for("pfd", found)
    print(f"pfd: {len(found)} crossings on {len({c.node for c in found})} of {len(kicked)} "
          f"nodes, {len(requests)} kicks")

    # The pump trims still drift after hold falls, so the kicked run is
    # compared with a base run of the same length. A kick also moves the trims
    # a little, which carries into later cycles, so every kicked cycle follows
    # a cycle without a kick, whose shift is taken off.
    all_edges = pfd_edges(PFD_SETTLE + 2 * len(requests) + 2)
    kicked_cycles = np.arange(PFD_SETTLE + 1, all_edges.size, 2)
    kicks = edgenoise.place_kicks(requests, {"pfd": all_edges[kicked_cycles]},
                                  start=all_edges[PFD_SETTLE])
    cycles = kicked_cycles[[kick.event for kick in kicks]]
    run_edges = all_edges[:cycles.max() + 2]
    tstop = run_edges[-1] + PFD_PERIOD * 0.95
    charges = []
    for label, lines in (("pfd_base", ()), ("pfd_kicks", kick_lines(kicks, {"pfd": kicked}))):
        result = run(pfd_deck(corner, point, run_edges, tstop, vdd, ["i(vint)"], lines),
                     label, tstop)
        charges.append(cycle_charges(result.waves(), run_edges))
        first.cpu_s += result.cpu_s
    shifts, quiet = carried_shifts((charges[1] - charges[0]) / i_int, cycles)
    noise_by_node, noise_cpu = group_noise(corner, "pfd", block, nets, kicks, waves, reference)
    samples = samples_from(kicks, shifts, noise_by_node)
    psd = edgenoise.input_referred_to_output(
        loop, f, edgenoise.event_psd(f, samples, model_bench.F_REF))
    return dict(samples=samples, psd=psd, rate=model_bench.F_REF,
                check=f"carry from earlier kicks up to {quiet * 1e15:.2f} fs"), \
        first.cpu_s + noise_cpu

# ----------------------------------------------------------------------------
# Supply sensitivities for the ripple
# ----------------------------------------------------------------------------
# Each block runs at vdd and at vdd + RIPPLE from an operating point, which
# is quasi-static for 10 MHz. The ring alone holds vbp from vdd and vbn from
# vss, so what the model's ring-and-biasgen figure holds beyond it is
# biasgen's.


def chain_supply(corner, f_out):
    shifts, cpu = {}, 0.0
    runs = []
    for index, vdd in enumerate((corner.vdd, corner.vdd + RIPPLE)):
        result = run(chain_deck(corner, f_out, BASE_STOP, vdd, ["v(clk_out)", "v(fb)"]),
                     f"chain_supply{index}", BASE_STOP)
        cpu += result.cpu_s
        waves = result.waves()
        runs.append({net: measure.crossings(waves["time"], waves[f"v({net})"], vdd / 2, "rise")
                     for net in ("clk_out", "fb")})
    for net, group in (("clk_out", "buffer"), ("fb", "divider")):
        low, high = (events[net][events[net] > SETTLE] for events in runs)
        count = min(low.size, high.size)
        if count < 1:
            raise SimulationError(f"no settled {net} edge in the supply runs")
        shifts[group] = float(np.mean(high[:count] - low[:count])) / RIPPLE
    return shifts, cpu


def pfd_supply(corner, point):
    """Change of the up width less the dn width per volt, at the pfd's outputs.

    The pump's own supply sensitivity is the model's pump part, so the pfd
    is judged at its outputs, loaded by the pump.
    """
    edges = pfd_edges(PFD_BASE)
    tstop = edges[-1] + PFD_PERIOD * 0.95
    gaps, cpu = [], 0.0
    for index, vdd in enumerate((corner.vdd, corner.vdd + RIPPLE)):
        result = run(pfd_deck(corner, point, edges, tstop, vdd, ["v(up)", "v(dn)"]),
                     f"pfd_supply{index}", tstop)
        cpu += result.cpu_s
        waves = result.waves()
        widths = [cornerfit.pulse_widths(waves["time"], waves[name], vdd / 2)
                  for name in ("v(up)", "v(dn)")]
        if any(width.size != edges.size for width in widths):
            raise SimulationError(f"pfd gave {[w.size for w in widths]} pulses for {edges.size} "
                                  f"edges in the supply run")
        gaps.append(float(np.mean(widths[0][2:] - widths[1][2:])))
    return (gaps[1] - gaps[0]) / RIPPLE, cpu


def ring_supply(corner, point):
    """Frequency change per volt of the ring alone, vbp held from vdd and vbn from vss."""
    freqs, cpu = [], 0.0
    for index, vdd in enumerate((corner.vdd, corner.vdd + RIPPLE)):
        lines = ["* ring supply sensitivity", f".include {corner.header}",
                 f".include {corner.netlist}", f".include {blocks.RING_SPICE}",
                 ".options method=trap rshunt=1e10", f"vsupply vdd 0 {vdd:.5f}"]
        lines += blocks.logic_sources(point["band"])
        lines += [f"vbp_src vdd vbp {corner.vdd - point['vbp']:.5f}",
                  f"vbn_src vbn 0 {point['vbn']:.5f}"]
        lines += model_bench.ring_with_loads()[1:]
        lines += [f".ic {blocks.ring_kick('xring.', '')}"]
        tstop = model_bench.TABLE_SETTLE + RING_SPAN
        lines += blocks.control_block("waves.txt", tstop, STEP, ["v(outp)", "v(outn)"])
        result = run(lines, f"ring_supply{index}", tstop)
        cpu += result.cpu_s
        waves = result.waves()
        freqs.append(cornerfit.ring_frequency(waves["time"], waves["v(outp)"] - waves["v(outn)"],
                                              model_bench.TABLE_SETTLE))
    return (freqs[1] - freqs[0]) / RIPPLE, cpu

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def restrict(selection):
    """Kick only the named nodes of each named group (group:node), for a check of linearity."""
    blocks_by_group = dict(CHAIN, pfd=PFD)
    chosen = {}
    for item in selection:
        group, _, node = item.partition(":")
        if group not in blocks_by_group or not node:
            raise ValueError(f"--nodes takes group:node with a group of "
                             f"{', '.join(blocks_by_group)}, got {item!r}")
        chosen.setdefault(group, []).append(node)
    for group, nodes in chosen.items():
        blocks_by_group[group]["nodes"] = nodes


def main(argv):
    global KICK_CHARGE
    parser = argparse.ArgumentParser(description="jitter and ripple shares of every block")
    parser.add_argument("model_log", help="log of the model bench at the same corner")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE * 1e15,
                        help="kick charge in fC")
    parser.add_argument("--nodes", nargs="+", default=[], help="group:node pairs to kick alone")
    args = parser.parse_args(argv[1:])
    if not 0 < args.charge < 1:
        raise ValueError(f"kick charge must lie between 0 and 1 fC, got {args.charge}")
    KICK_CHARGE = args.charge * 1e-15
    restrict(args.nodes)
    log = read_model_log(Path(args.model_log).read_text())
    corner = bench_corner(cells=model_bench.CELLS)
    if log["fit"].get("corner") != corner.name:
        raise ValueError(f"log is from corner {log['fit'].get('corner')}, the run is at "
                         f"{corner.name}")
    netlist_text = corner.netlist.read_text()
    loop = LoopModel.from_fit(log["fit"], N_JITTER)
    f = noise.offsets()
    f_out = log["f_out"]
    point = log["point"]
    print(f"jitter budget at {corner.name}, kicks of {KICK_CHARGE * 1e15:.3f} fC, N = {N_JITTER}, "
          f"{f_out / 1e9:.4f} GHz, band "
          f"{point['band']}, vctl {point['vctl']:.4f} V, vbp {point['vbp']:.4f} V, "
          f"vbn {point['vbn']:.4f} V")

    # random jitter of the logic blocks
    chain, chain_cpu = chain_budget(corner, netlist_text, f_out, loop, f)
    pfd, pfd_cpu = pfd_budget(corner, netlist_text, point, log["i_int"], loop, f)
    new = dict(pfd=pfd, div2=chain["div2"], divp=chain["divp"], buffer=chain["buffer"])
    print("edge jitter, 10 kHz to 125 MHz (estimate from kicks and .noise):")
    shares = dict(log["shares"])
    for name, result in new.items():
        variance = sum(node.variance() for node in result["samples"])
        share = noise.integrated_rms(f, result["psd"])
        shares[name] = share
        white = 2 * variance / result["rate"] * np.ones_like(f)
        if name != "buffer":
            white = edgenoise.input_referred_to_output(loop, f, white)
        print(f"  {name:10s} {share * 1e12:7.3f} ps rms ({noise.integrated_rms(f, white) * 1e12:.3f}"
              f" ps of it white), per event {math.sqrt(variance) * 1e15:.1f} fs rms white at "
              f"{result['rate'] / 1e6:.0f} MHz, {result['check']}")
        nodes = sorted(result["samples"], key=lambda node: -node.variance())
        print("    per event by node: " + ", ".join(
            f"{node.node} {math.sqrt(node.variance()) * 1e15:.1f}" for node in nodes) + " fs")
    shares["c_1"] = 0.0
    print(f"  {'c_1':10s} {0.0:7.3f} ps rms, an ideal capacitor carries no noise source")

    model_parts = rss(log["shares"][name] for name in ("ring", "biasgen", "pump_int", "pump_prop"))
    total = rss(shares.values())
    print(f"model parts in quadrature {model_parts * 1e12:.3f} ps against rj_ps "
          f"{log['rj_ps'] * 1e12:.3f} ps ({100 * (model_parts / log['rj_ps'] - 1):+.2f} %)")
    print(f"every share in quadrature {total * 1e12:.3f} ps, "
          f"{(total - model_parts) * 1e12:+.3f} ps over the model's parts")

    # supply ripple
    k_ring, ring_cpu = ring_supply(corner, point)
    delays, supply_cpu = chain_supply(corner, f_out)
    pfd_slope, pfd_supply_cpu = pfd_supply(corner, point)
    k_total = log["supply"]["k_supply"]
    closed = abs(loop.closed_loop(RIPPLE_HZ))
    high = abs(1 - loop.closed_loop(RIPPLE_HZ))
    ring_part = RIPPLE / (2 * math.pi * RIPPLE_HZ * f_out) * high
    parts = {
        "ring": abs(k_ring) * ring_part,
        "biasgen": abs(k_total - k_ring) * ring_part,
        "pump_int": log["supply"]["pump_int"],
        "pump_prop": log["supply"]["pump_prop"],
        "pfd": abs(pfd_slope) * RIPPLE * closed,
        "divider": abs(delays["divider"]) * RIPPLE * closed,
        "buffer": abs(delays["buffer"]) * RIPPLE,
    }
    print(f"supply: ring and biasgen {k_total / 1e9:.3f} GHz/V (model bench), ring alone "
          f"{k_ring / 1e9:.3f} GHz/V, pfd {pfd_slope * 1e12:.2f} ps/V, divider "
          f"{delays['divider'] * 1e12:.2f} ps/V, buffer {delays['buffer'] * 1e12:.2f} ps/V, "
          f"|H| {closed:.3f} and |1 - H| {high:.3f} at {RIPPLE_HZ / 1e6:.0f} MHz")
    print("peak-to-peak parts for 10 mV at 10 MHz: "
          + ", ".join(f"{name} {2 * value * 1e12:.3f} ps" for name, value in parts.items()))
    model_dj = log["dj_ps"]
    print(f"dj in magnitude, every part {sum(parts.values()) * 1e12:.3f} ps peak, "
          f"model bench {model_dj * 1e12:.3f} ps peak")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu jitter budget: {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.1f} s "
          f"(chain {chain_cpu:.1f}, pfd {pfd_cpu:.1f}, supply "
          f"{ring_cpu + supply_cpu + pfd_supply_cpu:.1f})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, noise.NoiseError, ValueError, OSError) as failure:
        print(f"jitter budget failed: {failure}", file=sys.stderr)
        sys.exit(1)
