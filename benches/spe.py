# ============================================================================
# spe.py                 static phase error over fixed mismatch seeds
# ============================================================================

import argparse
import dataclasses
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc  # noqa: E402
from bausel import (blocks, cornerfit, measure, mismatch, seedspread, spice, staticphase,  # noqa: E402
                    yieldspur)
from bausel.blocks import C_1, C_2, F_REF  # noqa: E402
from bausel.loopdesign import LoopDesignError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

CELLS        = ["pfd", "pump", "biasgen", "vco_cell", "div2", "buffer"]
N_POINTS     = (10, 20)
SEEDS        = range(1, 17)
WINDOW_EDGE  = 0.25
TRIM_TOL     = 1e-3            # locked frequency error
TRIM_RUNS    = 5
HOLD_RELEASE = 0.1e-9          # pfd held in reset for the operating point
FIRST_EDGE   = 0.5e-9
PERIOD       = 1 / F_REF
WINDOW       = (3.0e-9, 7.0e-9)
QUIET        = (3.0e-9, 4.4e-9)
COARSE_STEP  = 20e-12
FINE_STEP    = 2e-12           # breakpoint spacing near the edges
HOLD_SPAN    = (-10e-12, 100e-12)
RISE_SPAN    = (-20e-12, 120e-12)
FALL_SPAN    = (-10e-12, 50e-12)
KICK_START   = 1.5e-9
KICK_STOP    = 5.5e-9
LOAD_NODES   = ["vctl", "vbp", "vbn", "up", "upb", "dn", "dnb"]
METER_GAIN   = 1e3
METER_CAP    = 1e-12
TAILS        = ("sink_int", "source_int", "sink_prop", "source_prop")
R_PROBE      = 1e-6            # drawn out of vbp for its resistance

# ----------------------------------------------------------------------------
# Locked band and vctl
# ----------------------------------------------------------------------------
# The sequencer's search is run on osc bench points at the window centre,
# read only where the search reads them, and the trim starts from the chosen
# band's centre point.


class BandCentres:
    """Band centre frequencies, each run when the search first reads it."""

    def __init__(self, corner, centre, cache):
        self.corner, self.centre, self.cache = corner, centre, cache

    def __len__(self):
        return cornerfit.BANDS

    def __getitem__(self, band):
        if band not in self.cache:
            # the band plan at tt, which only sets the run's length
            guess = 1.9e9 * 1.126 ** band
            self.cache[band] = osc.measure_point(self.corner, f"spe_band{band}_centre", band,
                                                 self.centre, guess)
        return self.cache[band]["f"]


def locked_point(corner, n, cache):
    window = (WINDOW_EDGE, corner.vdd - WINDOW_EDGE)
    centre = sum(window) / 2
    target = n * F_REF
    band = cornerfit.search_band(BandCentres(corner, centre, cache), target)
    first = cache[band]
    made = []

    def run(vctl, long):
        made.append(vctl)
        point = osc.measure_point(corner, f"spe_n{n}_band{band}_trim{len(made)}", band, vctl,
                                  target)
        return dict(point, freq=point["f"])

    found = blocks.lock_trim(run, target, [(centre, dict(first, freq=first["f"]))], window,
                             TRIM_TOL, TRIM_RUNS, label=f"N {n} trim")
    point = found["run"]

    # K_VCO on the line in ln f from the trim point farthest from the lock
    farthest = max(found["points"], key=lambda trial: abs(trial.vctl - found["vctl"]))
    k_vco = seedspread.log_line_gain([(farthest.vctl, farthest.run["freq"]),
                                      (found["vctl"], point["freq"])], target)
    print(f"N {n}: band {band} by the sequencer's search at {centre:.4f} V, "
          f"{first['f'] / 1e9:.4f} GHz there; vctl {found['vctl']:.5f} V runs "
          f"{1e2 * found['error']:+.3f} % off {target / 1e9:.2f} GHz after {len(made)} runs, "
          f"vbp {point['vbp']:.4f} V, vbn {point['vbn']:.4f} V, K_VCO {k_vco / 1e9:.2f} GHz/V "
          f"from {farthest.vctl:.4f} V")
    return dict(vctl=found["vctl"], vbp=point["vbp"], vbn=point["vbn"], band=band, n=n,
                k_vco=k_vco)

# ----------------------------------------------------------------------------
# Proportional kick
# ----------------------------------------------------------------------------


def kick_gain(corner, point):
    n = point["n"]
    waves, start, cpu = blocks.kick_pair(corner, point["band"], point["vctl"], n,
                                         start=KICK_START, tstop=KICK_STOP)
    response = blocks.kick_response(waves["up"], waves["dn"], start=start)
    print(f"N {n}: kick of {response['charge'] * 1e15:.3f} fC moved the output "
          f"{response['shift']:.5f} cycles, k_p {response['k_p']:.4e} cycles/C ({cpu:.1f} s cpu)")
    return response["k_p"]


def vbp_resistance(corner, point):
    """biasgen's output resistance at vbp, as the model bench defines it.

    Two operating points of biasgen and the pump at the locked vctl, the
    second with R_PROBE drawn out of vbp.
    """
    lines = blocks.deck_head(f"vbp resistance, N {point['n']}", corner)
    lines += blocks.logic_sources(point["band"], p_code=point["n"] // 2, pulses={})
    lines += [f"vctl_src vctl 0 {point['vctl']:.6f}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              "xpump 0 vdd 0 vdd vctl vbp vbn hold band0 band1 band2 vdd 0 pump",
              "iprobe vbp 0 0",
              ".control", "op", "let vbp_idle = v(vbp)", "print vbp_idle",
              f"alter iprobe dc = {R_PROBE:g}", "op", "let vbp_drawn = v(vbp)", "print vbp_drawn",
              "echo bench_done = 1", ".endc", ".end"]
    result = spice.run_deck("\n".join(lines) + "\n", blocks.run_dir(f"r_vbp_n{point['n']}"), "rvbp")
    spice.log_cpu(f"vbp resistance N {point['n']}", result)
    resistance = (result.values["vbp_idle"] - result.values["vbp_drawn"]) / R_PROBE
    if not resistance > 0:
        raise measure.MeasurementError(f"N {point['n']}: vbp resistance {resistance:.3e} ohm")
    print(f"N {point['n']}: R at vbp {resistance:.0f} ohm ({result.cpu_s:.1f} s cpu)")
    return resistance

# ----------------------------------------------------------------------------
# Zero-skew run
# ----------------------------------------------------------------------------


def pace_source(edges, fine):
    """Breakpoints every fine seconds about the hold release and each ref edge.

    ngspice lands a step on every breakpoint, so the steps stay at or below
    fine where the pfd and pumps switch, and rise to COARSE_STEP between.
    The source drives a lone resistor, and its level toggles by 1 mV so that
    no breakpoint is merged away.
    """
    spans = [(HOLD_RELEASE, HOLD_SPAN)]
    for rise in edges:
        spans += [(rise, RISE_SPAN), (rise + PERIOD / 2, FALL_SPAN)]
    times = set()
    for centre, (before, after) in spans:
        count = int(round((after - before) / fine))
        times.update(round(centre + before + k * fine, 15) for k in range(count + 1))
    points = " ".join(f"{time:.5e} {1e-3 * (k % 2):g}" for k, time in enumerate(sorted(times)))
    return [f"vpace pace 0 pwl(0 0 {points})", "rpace pace 0 1k"]


def spe_deck(corner, netlist, seed, point, loads, tmax=COARSE_STEP, fine=FINE_STEP):
    """pfd, pump pair and biasgen at the locked vctl, ref and fb rising together.

    vctl sits on C_1 through the probe vc1 and pump_prop drives vbp through
    the probe vprop. The pfd has its own hold, high for the operating point
    and released before the first edge, while the pump's hold stays low so
    that its trims settle in the operating point with the mismatch drawn.
    """
    run_corner = dataclasses.replace(corner, netlist=netlist)
    edges = [FIRST_EDGE, FIRST_EDGE + PERIOD]
    lines = blocks.deck_head(f"static phase error, seed {seed}, N {point['n']}", run_corner,
                             package=True, decap=True)

    # ngspice keeps a deck's first seed option, and signoff's header carries one
    lines.insert(1, mismatch.seed_option(seed).strip())
    lines += blocks.logic_sources(point["band"], p_code=point["n"] // 2, pulses={})
    lines += ["v_hold_pfd hold_pfd_drv 0 pwl(0 {vdd} "
              f"{HOLD_RELEASE:.3e} {{vdd}} {HOLD_RELEASE + 20e-12:.3e} 0)",
              "r_hold_pfd hold_pfd_drv hold_pfd 1k"]
    reference = blocks.reference_pwl(edges, corner.vdd)
    lines += reference + [reference[0].replace("vref ref_src", "vfb fb_src"), "rfb fb_src fb 50"]
    lines += ["xpfd ref_clk fb hold_pfd up upb dn dnb vdd 0 pfd",
              "xpump up upb dn dnb vctl pump_prop vbn hold band0 band1 band2 vdd 0 pump",
              "vprop pump_prop vbp 0",
              "vc1 vctl c1_top 0",
              f"c1 c1_top vdd {{{C_1}*cap_scale}}",
              f"c2 vbp vdd {{{C_2}*cap_scale}}",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              # the ring's gate loads, as the settling run places them
              f"cring_bp vbp 0 {loads[0]:.4e}",
              f"cring_bn vbn 0 {loads[1]:.4e}"]
    lines += [f"cw_{node} {node} 0 {{cwire}}" for node in LOAD_NODES]
    if fine:
        lines += pace_source(edges, fine)

    # charge meters on the two probes
    for name, probe in (("q_int", "vc1"), ("q_prop", "vprop")):
        lines += [f"f{name} 0 {name} {probe} {METER_GAIN:g}", f"c{name} {name} 0 {METER_CAP:g}"]
    lines += [f".ic v(vctl)={point['vctl']:.6f} v(q_int)=0 v(q_prop)=0",
              f".nodeset v(vbp)={point['vctl']:.6f}"]

    # pump tail currents from the devices that feed each tail node
    text = netlist.read_text()
    sums = {node: staticphase.ids_sum("xpump", staticphase.drain_devices(text, "pump", node))
            for node in TAILS}
    saved = " ".join(term.strip() for expression in sums.values() for term in expression.split("+"))
    tstop = WINDOW[1]
    lines += [".control", f"save all {saved}",
              f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}"]
    lines += [f"let {name} = {expression}" for name, expression in sums.items()]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "wrdata waves.txt v(q_int) v(q_prop) v(up) v(dn) " + " ".join(TAILS),
              "echo bench_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spe_run(corner, netlist, seed, point, loads, k_p, tmax, fine, label=None):
    label = label or f"seed{seed}_n{point['n']}"
    result, _ = spice.run_retrying(
        lambda step: spe_deck(corner, netlist, seed, point, loads, step, fine),
        blocks.run_dir(label), "spe", tmax)
    spice.log_cpu(label, result)
    waves = result.waves()
    t = waves["time"]
    staticphase.check_pulses(t, waves["v(up)"], waves["v(dn)"], corner.vdd / 2, *WINDOW)

    scale = METER_CAP / METER_GAIN
    q_int = staticphase.meter_charge(t, waves["v(q_int)"], scale, *WINDOW)
    q_prop, steady = staticphase.pulse_charge(t, waves["v(q_prop)"], scale, WINDOW, QUIET)
    tails = {name: staticphase.window_mean(t, waves[name], *WINDOW, name=name) for name in TAILS}
    sink_int, source_int = staticphase.tail_currents(tails["sink_int"], tails["source_int"])
    sink_prop, source_prop = staticphase.tail_currents(tails["sink_prop"], tails["source_prop"])

    skew = staticphase.balance_skew(q_int, sink_int, source_int)
    figures = staticphase.static_error(skew, q_prop, sink_prop, source_prop, k_p,
                                       point["n"] * F_REF)
    return dict(figures, seed=seed, n=point["n"], skew=skew, q_int=q_int, q_prop=q_prop,
                steady=steady,
                i_int=(sink_int, source_int), i_prop=(sink_prop, source_prop), cpu=result.cpu_s)


def row_text(row):
    return (f"{row['seed']:4d} {row['n']:3d} {row['q_int'] * 1e18:+9.2f} "
            f"{row['i_int'][0] * 1e6:6.2f} {row['i_int'][1] * 1e6:6.2f} "
            f"{row['skew'] * 1e12:+8.3f} {row['steady'] * 1e9:+8.2f} "
            f"{row['q_prop'] * 1e18:+9.2f} {row['prop_net'] * 1e12:+8.3f} "
            f"{row['kick'] * 1e12:+7.3f} {row['error'] * 1e12:+8.3f} {row['cpu']:6.1f}")

# ----------------------------------------------------------------------------
# Yield over model parts and the spur
# ----------------------------------------------------------------------------


def part_loop(n, nominal_int, nominal_prop, point, k_p, r_vbp, cap_scale):
    """A part's sampled loop at N from its scale factors of I_i and I_p."""
    def loop(scale_int, scale_prop):
        return seedspread.seed_loop(n, scale_int * nominal_int, scale_prop * nominal_prop,
                                    point["k_vco"], k_p, r_vbp, C_1 * cap_scale,
                                    C_2 * cap_scale, F_REF)
    return loop


def part_yield(rows, nominal, points, gains, resistances, cap_scale, parts=yieldspur.PARTS):
    """Percent of model parts that miss a bandwidth or peaking row at any N.

    nominal maps N to the record of the run without mismatch.
    """
    print(f"model parts: {parts} with seed {yieldspur.PART_SEED}, each sigma taken at the upper "
          f"end of its two-sided {100 * yieldspur.CONFIDENCE:g} % chi-square interval over the "
          "seeds")
    print("the seeds' I_i and I_p errors share biasgen's part: its variance is their "
          "covariance, and each pump's own part is the rest of that pump's variance")
    spreads, loops = {}, {}
    for n in sorted(points):
        if n not in nominal:
            raise measure.MeasurementError(f"N {n}: no run without mismatch")
        i_int, i_prop = yieldspur.seed_currents(rows, n)
        measured, correlation = yieldspur.split_spread(i_int, i_prop)
        factor = yieldspur.upper_sigma_factor(len(i_int))
        spreads[n] = measured.scaled(factor)
        nominal_int = yieldspur.record_current(nominal[n], "i_int")
        nominal_prop = yieldspur.record_current(nominal[n], "i_prop")
        loops[n] = part_loop(n, nominal_int, nominal_prop, points[n], gains[n], resistances[n],
                             cap_scale)
        centre = loops[n](1.0, 1.0)
        print(f"N {n}: {len(i_int)} seeds, bound {factor:.4f} times the sample sigma; "
              f"correlation of I_i and I_p {correlation:+.3f}; shared "
              f"{100 * measured.shared:.2f} %, I_i own {100 * measured.own_int:.2f} %, I_p own "
              f"{100 * measured.own_prop:.2f} % measured, {100 * spreads[n].shared:.2f}, "
              f"{100 * spreads[n].own_int:.2f} and {100 * spreads[n].own_prop:.2f} % drawn; "
              f"seeds' mean I_i {i_int.mean() / nominal_int:.4f} and I_p "
              f"{i_prop.mean() / nominal_prop:.4f} of nominal; nominal part "
              f"{centre.bandwidth_hz() / 1e6:.3f} MHz, {centre.peaking_db():.3f} dB")

    loss, counts = yieldspur.yield_loss(loops, spreads, parts)
    for n in sorted(points):
        print(f"N {n}: parts below {yieldspur.BW_LIMITS_HZ[0] / 1e6:g} MHz "
              f"{counts[(n, 'bandwidth low')]}, above {yieldspur.BW_LIMITS_HZ[1] / 1e6:g} MHz "
              f"{counts[(n, 'bandwidth high')]}, over {yieldspur.PEAK_MAX_DB:g} dB "
              f"{counts[(n, 'peaking')]}; least bandwidth "
              f"{counts[(n, 'least bandwidth')] / 1e6:.3f} MHz, greatest "
              f"{counts[(n, 'greatest bandwidth')] / 1e6:.3f} MHz, greatest peaking "
              f"{counts[(n, 'greatest peaking')]:.3f} dB; {counts[(n, 'direct')]} parts "
              f"evaluated directly, {counts[(n, 'without a loop')]} without a loop")
    print(f"parts missing a row at either N: {loss:.3f} %")
    return loss


def seed_spur(rows, models, n):
    """The largest spur over the seeds at N, each seed through its own loop model.

    models maps (seed, N) to the seed's LoopModel.
    """
    row, spur, impulse = yieldspur.worst_spur(
        rows, {seed: model for (seed, at), model in models.items() if at == n}, n)
    model = models[(row["seed"], n)]
    print(f"worst spur at N {n}: seed {row['seed']}, net pulse {row['prop_net'] * 1e12:+.3f} ps, "
          f"kick {model.omega_c * n * abs(row['prop_net']):.5f} cycles, C_2 pole "
          f"{model.pole_hz / 1e6:.1f} MHz; {spur:.2f} dBc ({impulse:.2f} dBc on the impulse "
          "form)")
    return spur

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bausel static phase error bench")
    parser.add_argument("--step", type=float, default=None,
                        help="one largest step for the whole zero-skew run, with no breakpoints")
    args = parser.parse_args(argv)
    tmax, fine = (COARSE_STEP, FINE_STEP) if args.step is None else (args.step, 0.0)

    corner = spice.bench_corner(cells=CELLS)
    print(f"corner {corner.name}: vdd {corner.vdd} V, {corner.temp} C, C_1 {C_1 * 1e12:.0f} pF "
          f"and C_2 {C_2 * 1e12:.0f} pF times cap_scale")

    # locked points, ring loads and k_p with nominal devices
    cache = {}
    points = {n: locked_point(corner, n, cache) for n in N_POINTS}
    loads, gains, resistances = {}, {}, {}
    for n, point in points.items():
        loads[n] = blocks.gate_loads(corner, point["band"], point["vbp"], point["vbn"])
        print(f"N {n}: ring load {loads[n][0] * 1e15:.1f} fF on vbp, {loads[n][1] * 1e15:.1f} fF "
              "on vbn")
        gains[n] = kick_gain(corner, point)
        resistances[n] = vbp_resistance(corner, point)

    # mismatch on every FinFET
    text, devices = mismatch.with_mismatch(corner.netlist.read_text())
    netlist = blocks.run_dir("netlist") / "cells_mismatch.spice"
    netlist.write_text(text)
    sigma_mv = 1e3 * mismatch.SIGMA_ONE_FIN_V
    print(f"mismatch: delvtrand of {sigma_mv:g} mV / sqrt(nfin) sigma on {devices} FinFETs, "
          f"seeds {SEEDS.start} to {SEEDS.stop - 1}")
    if fine:
        print(f"zero-skew runs: steps of at most {fine * 1e12:g} ps from "
              f"{RISE_SPAN[0] * 1e12:+g} to {RISE_SPAN[1] * 1e12:+g} ps about each ref rise and "
              f"{FALL_SPAN[0] * 1e12:+g} to {FALL_SPAN[1] * 1e12:+g} ps about each fall, "
              f"{tmax * 1e12:g} ps between; charge over {WINDOW[0] * 1e9:g} to "
              f"{WINDOW[1] * 1e9:g} ns")
    else:
        print(f"zero-skew runs: largest step {tmax * 1e12:g} ps throughout")

    # the same deck on the netlist without draws, for the parts' nominal currents;
    # its seed option finds no agauss to act on
    nominal = {}
    for n in N_POINTS:
        nominal[n] = spe_run(corner, corner.netlist, SEEDS.start, points[n], loads[n], gains[n],
                             tmax, fine, label=f"nominal_n{n}")
        print(f"N {n} without mismatch: I_i {sum(nominal[n]['i_int']) / 2 * 1e6:.3f} uA, "
              f"I_p {sum(nominal[n]['i_prop']) / 2 * 1e6:.3f} uA, error "
              f"{nominal[n]['error'] * 1e12:+.3f} ps, net pulse "
              f"{nominal[n]['prop_net'] * 1e12:+.3f} ps ({nominal[n]['cpu']:.1f} s cpu)")

    rows = []
    print("seed   N  Q_int aC  I_up uA I_dn uA  skew ps  leak nA Q_prop aC  prop ps kick ps "
          "error ps  cpu s")
    for seed in SEEDS:
        for n in N_POINTS:
            row = spe_run(corner, netlist, seed, points[n], loads[n], gains[n], tmax, fine)
            rows.append(row)
            print(row_text(row), flush=True)

    for n in N_POINTS:
        staticphase.check_spread([row["q_int"] for row in rows if row["n"] == n], f"N {n}")
    error = staticphase.worst_magnitude(row["error"] for row in rows)
    prop = staticphase.worst_magnitude(row["prop_net"] for row in rows)
    worst = max(rows, key=lambda row: abs(row["error"]))
    print(f"worst error {error * 1e12:+.3f} ps at seed {worst['seed']}, N {worst['n']}")

    # spread of the pump currents and the static error
    sigmas = {"I_i": {}, "I_p": {}}
    three_sigma = {}
    for n in N_POINTS:
        mine = [row for row in rows if row["n"] == n]
        sigmas["I_i"][n] = seedspread.relative_sigma_pct([sum(row["i_int"]) / 2 for row in mine],
                                                         f"I_i at N {n}")
        sigmas["I_p"][n] = seedspread.relative_sigma_pct([sum(row["i_prop"]) / 2 for row in mine],
                                                         f"I_p at N {n}")
        three_sigma[n] = seedspread.mean_plus_three_sigma([row["error"] for row in mine],
                                                          f"error at N {n}")
        print(f"N {n}: I_i sigma {sigmas['I_i'][n]:.2f} %, I_p sigma {sigmas['I_p'][n]:.2f} % "
              f"over {len(mine)} seeds; error mean plus three sigma {three_sigma[n] * 1e12:.3f} ps")
    worst_sigmas = {name: max(values.values()) for name, values in sigmas.items()}
    current, current_sigma = seedspread.worse_share(worst_sigmas)

    # each seed's loop through the sampled model
    cap_scale = float(corner.params.get("cap_scale", 1.0))
    loops, models = [], {}
    print("seed   N  I_i uA  I_p uA  bw MHz peak dB")
    for row in rows:
        n = row["n"]
        model = seedspread.seed_loop(n, sum(row["i_int"]) / 2, sum(row["i_prop"]) / 2,
                                     points[n]["k_vco"], gains[n], resistances[n],
                                     C_1 * cap_scale, C_2 * cap_scale, F_REF)
        loop = dict(seed=row["seed"], n=n, bw=model.bandwidth_hz(), peak=model.peaking_db())
        loops.append(loop)
        models[(row["seed"], n)] = model
        print(f"{row['seed']:4d} {n:3d} {sum(row['i_int']) / 2 * 1e6:7.3f} "
              f"{sum(row['i_prop']) / 2 * 1e6:7.3f} {loop['bw'] / 1e6:7.3f} {loop['peak']:7.3f}")
    low, high, peak = seedspread.loop_extremes(loops)
    for label, loop in (("least bandwidth", low), ("greatest bandwidth", high),
                        ("greatest peaking", peak)):
        print(f"{label}: seed {loop['seed']}, N {loop['n']}, {loop['bw'] / 1e6:.3f} MHz, "
              f"{loop['peak']:.3f} dB")
    print(f"current_sigma_pct is {current}'s sigma, the larger share of its budget "
          f"({seedspread.SIGMA_BUDGET_PCT[current]:g} %)")

    # model parts under the seeds' spread, and the spur at 5 GHz
    started = cpu_seconds()
    loss = part_yield(rows, nominal, points, gains, resistances, cap_scale)
    spur = seed_spur(rows, models, N_POINTS[-1])
    print(f"model parts and spur: {cpu_seconds() - started:.1f} s cpu")

    print(f"cpu spe bench: {cpu_seconds():.1f} s")
    print(f"error_ps = {abs(error) * 1e12:.3f}")
    print(f"error_3sigma_ps = {max(three_sigma.values()) * 1e12:.3f}")
    print(f"samples = {len({row['seed'] for row in rows})}")
    print(f"sigma_mv = {sigma_mv:g}")
    print(f"prop_net_ps = {abs(prop) * 1e12:.3f}")
    print(f"int_sigma_pct = {worst_sigmas['I_i']:.3f}")
    print(f"prop_sigma_pct = {worst_sigmas['I_p']:.3f}")
    print(f"current_sigma_pct = {current_sigma:.3f}")
    print(f"bw_min_mhz = {low['bw'] / 1e6:.3f}")
    print(f"bw_max_mhz = {high['bw'] / 1e6:.3f}")
    print(f"peak_max_db = {peak['peak']:.3f}")
    print(f"yield_loss_pct = {loss:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except (spice.SimulationError, measure.MeasurementError, cornerfit.CornerFitError,
            mismatch.MismatchError, LoopDesignError) as failure:
        print(f"spe bench failed: {failure}", file=sys.stderr)
        code = 1
    sys.exit(code)
