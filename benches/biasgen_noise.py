# ============================================================================
# biasgen_noise.py       biasgen jitter share by device group
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import model as model_bench                                         # noqa: E402
from bausel import blocks, noise                                    # noqa: E402
from bausel.phase import LoopModel                                  # noqa: E402
from bausel.spice import SimulationError, bench_corner, log_cpu, run_deck  # noqa: E402

# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

N_JITTER = 20
GROUPS = {
    "MA1": "amplifier input pair",   "MA2": "amplifier input pair",
    "MAM": "amplifier NMOS mirrors", "MAP": "amplifier PMOS mirror",
    "MA3": "amplifier output",       "MA4": "amplifier output",
    "MAT": "amplifier tail",         "MRP": "reference",
    "MRN": "reference",              "MPB": "reference",
    "MR":  "replica",                "MH":  "vbp half-buffer",
    "ME":  "enable and band logic",  "MV":  "enable and band logic",
    "MB":  "enable and band logic",
}

# ----------------------------------------------------------------------------
# Model bench log
# ----------------------------------------------------------------------------
# The operating point, the loop and the ring's gains come from one model
# bench run at the same corner, so the shares add up to its biasgen figure.

KICK_LINE = re.compile(r"^kick run: ([\d.]+) GHz, df/dvbp (\S+) GHz/V, df/dvbn (\S+) GHz/V")


def read_bench_log(text):
    """Corner fit, output frequency and df/dvbp, df/dvbn printed by the model bench."""
    fit = kick = None
    for line in text.splitlines():
        if line.startswith("corner fit: "):
            try:
                fit = json.loads(line[len("corner fit: "):])
            except json.JSONDecodeError as error:
                raise ValueError(f"garbled corner fit: {error}") from None
        match = KICK_LINE.match(line)
        if match:
            try:
                kick = dict(f_out=float(match.group(1)) * 1e9, k_vbp=float(match.group(2)) * 1e9,
                            k_vbn=float(match.group(3).rstrip(",")) * 1e9)
            except ValueError:
                raise ValueError(f"garbled kick run line: {line}") from None
    if fit is None:
        raise ValueError("model bench log has no corner fit")
    if kick is None:
        raise ValueError("model bench log has no kick run line")
    if not all(math.isfinite(value) for value in kick.values()) or kick["f_out"] <= 0:
        raise ValueError(f"kick run values out of range: {kick}")
    try:
        point = fit["operating_points"][str(N_JITTER)]
        kick.update(band=int(point["band"]), vctl=float(point["vctl_v"]))
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"corner fit has no operating point at N = {N_JITTER}") from None
    return fit, kick

# ----------------------------------------------------------------------------
# Noise run
# ----------------------------------------------------------------------------


def biasgen_devices(netlist_text):
    """Device names inside the biasgen subcircuit, without the N that ASAP7 needs."""
    inside, devices = False, []
    for line in netlist_text.splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt biasgen "):
            inside = True
        elif inside and word.startswith(".ends"):
            break
        elif inside and word[:1] == "n":
            devices.append(line.split()[0][1:])
    if not devices:
        raise SimulationError("no biasgen devices in the netlist")
    return devices


def device_noise(corner, kick, devices):
    """Output noise PSD of each device at the model bench's sweep points."""
    lines = blocks.deck_head("biasgen noise by device", corner)
    lines += blocks.logic_sources(kick["band"])
    lines += [f"vctl_src vctl 0 dc {kick['vctl']:.5f} ac 1",
              "xbias vctl vbp vbn band0 band1 band2 en vdd 0 biasgen",
              f"c2 vbp vdd {{{model_bench.C_2}*cap_scale}}",
              f"efreq fnoise 0 poly(2) vbp 0 vbn 0 0 {kick['k_vbp']:.5e} {kick['k_vbn']:.5e}",
              ".control", "set numdgt=8",
              f"noise v(fnoise) vctl_src {model_bench.NOISE_SWEEP} 1", "setplot noise1"]
    names = {device: f"onoise_n.xbias.n{device.lower()}" for device in devices}
    for k in range(model_bench.NOISE_FREQS.size):
        lines += [f"print frequency[{k}]", f"print onoise_spectrum[{k}]"]
        lines += [f"print {name}[{k}]" for name in names.values()]
    lines += ["echo bench_done = 1", ".endc", ".end"]
    result = run_deck("\n".join(lines) + "\n", blocks.run_dir("biasgen_noise"), "biasgen_noise")
    log_cpu("biasgen noise by device", result)

    def spectrum(name):
        try:
            return np.array([result.values[f"{name}[{k}]"]
                             for k in range(model_bench.NOISE_FREQS.size)])
        except KeyError as missing:
            raise SimulationError(f"noise point {missing} missing in {result.workdir}") from None

    if not np.allclose(spectrum("frequency"), model_bench.NOISE_FREQS, rtol=1e-5):
        raise SimulationError(f"noise frequencies in {result.workdir} are not the sweep's")
    total = spectrum("onoise_spectrum") ** 2
    return total, {device: spectrum(name) ** 2 for device, name in names.items()}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------


def main(argv):
    if len(argv) != 2:
        print("usage: biasgen_noise.py MODEL_BENCH_LOG", file=sys.stderr)
        return 2
    fit, kick = read_bench_log(Path(argv[1]).read_text())
    corner = bench_corner(cells=["biasgen"])
    if fit.get("corner") != corner.name:
        raise ValueError(f"log is from corner {fit.get('corner')}, the run is at {corner.name}")

    devices = biasgen_devices(corner.netlist.read_text())
    total, device_psd = device_noise(corner, kick, devices)
    groups = noise.group_psd(device_psd, noise.device_groups(devices, GROUPS))

    loop = LoopModel.from_fit(fit, N_JITTER)
    f = noise.offsets()
    freqs = model_bench.NOISE_FREQS

    def share(psd):
        level = noise.spectrum_at(freqs, np.maximum(psd, 1e-300), f)
        return noise.integrated_rms(f, noise.frequency_to_output(loop, f, level, kick["f_out"]))

    print(f"biasgen noise at {corner.name}, band {kick['band']}, vctl {kick['vctl']:.4f} V, "
          f"N = {N_JITTER}, 10 kHz to 125 MHz (estimate, as the model bench's):")
    for group, psd in sorted(groups.items(), key=lambda item: -share(item[1])):
        print(f"  {group:24s} {share(psd) * 1e12:7.3f} ps rms")
    print(f"  {'sum of groups':24s} {share(sum(groups.values())) * 1e12:7.3f} ps rms")
    print(f"  {'output total':24s} {share(total) * 1e12:7.3f} ps rms")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, noise.NoiseError, ValueError, OSError) as failure:
        print(f"biasgen noise failed: {failure}", file=sys.stderr)
        sys.exit(1)
