# ==========================================================================
# model.py    Model bench: block runs, model runs, figures
# ==========================================================================
"""Runs at one corner. The block runs give the model its parameters: the DAC's
bit weights, gain, capacitances, tracking-gate resistance and reset delay
(model/dac.sp) loaded by the comparator's
input (model/comparator_input.sp), the held pedestal at the first boosted
decision and at the first window decision with the comparator in place
(model/pedestal.sp), the comparator's noise, boosted and at the window bias
(noise bench) and offset, boosted and at the window bias (offset bench),
the sampling switch's resistance (sample_switch bench) and the bias settling
time (startup bench). Capacitor and MOS mismatch come from the kit's
mismatch sections with fixed seeds. The model then converts a coherent sine
and a ramp for each seed, inputs just outside the edges of each seed's own
kept range, and the delta ramp with the nominal parameters against the same
ramp on the transistors."""

import argparse
import json
import os
import resource
import subprocess
import sys

import numpy as np

import adc
import blockrun
import sample_switch
import spectrum

ROOT = blockrun.ROOT
SOURCES = ["rtl/sar_ctrl.sv", "model/stillo_model.sv", "model/model_bench.sv"]
TABLE_POINTS = 37
TABLE_STEP = 0.025
TRACK_NAMES = [f"r_trk_{index}" for index in range(TABLE_POINTS)] + ["reset_delay"]
DAC_NAMES = [f"weight_{bit}" for bit in range(10)] + [
    "weight_window", "gain_top", "c_top", "c_ref", "c_bus"] + TRACK_NAMES
INPUT_NAMES = ["nbias", "c_in_top", "c_in_ref", "c_in_cross"]
PEDESTAL_NAMES = ["nbias", "vs_held", "top_held", "nbias_window", "vs_held_window", "top_held_window"]
NBIAS_ALIVE_V = 0.1
RON_POINTS = np.arange(TABLE_POINTS) * TABLE_STEP
RAMP_NAMES = ["v(vin)", "v(xadc.sample)", "v(valid)", "v(delta)", "v(en)"] + adc.CODE_BITS
SINE_BIN = 13
NYQUIST_BIN = 499
POINTS = 1024
RAMP_CONVERSIONS = 6

# inputs outside each edge of the kept range, in LSB, as model_bench.sv places them
EDGE_DISTANCES = [1.1, 1.2, 1.3, 1.4, 1.5]


class ModelError(Exception):
    pass


# --------------------------------------------------------------------------
# Block results
# --------------------------------------------------------------------------

def read_pairs(path, names):
    """name value lines, as the DAC deck echoes them."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such result")
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 2:
                raise ModelError(f"{path}: unparsed line {line.strip()!r}")
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise ModelError(f"{path}: unparsed line {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: missing {' '.join(missing)}")
    return found


def dac_parameters(dac):
    weights = [dac[f"weight_{bit}"] for bit in range(10)]
    if min(weights) <= 0 or dac["gain_top"] <= 0 or min(dac["c_top"], dac["c_ref"], dac["c_bus"]) <= 0:
        raise ModelError("a DAC weight, gain or capacitance is not positive")
    if min(dac[name] for name in TRACK_NAMES) <= 0:
        raise ModelError("a tracking-gate resistance or the reset delay is not positive")
    parameters = {f"weight_{bit}": weights[bit] for bit in range(10)}
    parameters.update({name: dac[name] for name in ("weight_window", "gain_top", "c_top", "c_ref", "c_bus")})
    parameters.update({name: dac[name] for name in TRACK_NAMES})
    return parameters


def pedestal(held, dac, vref, run=""):
    """What is left of top minus ref at the first decision (b9 alone on)
    once the DAC's ideal step and the held input are taken off. run is ""
    for the boosted decision and "_window" for the window-low one."""
    if held["nbias" + run] < NBIAS_ALIVE_V:
        raise ModelError(f"nbias{run} is {held['nbias' + run]:.3f} V, the bias generator is off")
    ideal = dac["weight_9"] * vref - dac["gain_top"] * held["vs_held" + run]
    return held["top_held" + run] - ideal


def window_noise(noise):
    """Noise of the decisions taken at the window bias, in volts."""
    if "vn_window_uv" not in noise:
        raise ModelError("the noise bench prints no vn_window_uv")
    if noise["vn_window_uv"] <= 0:
        raise ModelError("the window noise is not positive")
    return noise["vn_window_uv"] * 1e-6


def trip_points(offset):
    """Model offsets, in volts, from the offset bench's trip points."""
    missing = [name for name in ("vos_mv", "vos_window_mv") if name not in offset]
    if missing:
        raise ModelError(f"the offset bench prints no {' '.join(missing)}")
    return {"offset": offset["vos_mv"] * 1e-3, "offset_window": offset["vos_window_mv"] * 1e-3}


def switch_resistance(record):
    """Switch resistance at 0, 25 mV ... 0.9 V on the bus."""
    bus = record["v(dc_vs)"]
    resistance = sample_switch.resistance(record)
    if np.any(np.diff(bus) <= 0):
        raise ModelError("the bus voltage does not rise along the sweep")
    if bus[0] > RON_POINTS[0] + 0.02 or bus[-1] < RON_POINTS[-1] - 0.02:
        raise ModelError(f"sweep covers {bus[0]:.3f} to {bus[-1]:.3f} V only")
    table = np.interp(RON_POINTS, bus, resistance)
    if np.any(table <= 0):
        raise ModelError("switch resistance is not positive")
    return {f"r_on_{index}": float(value) for index, value in enumerate(table)}


# --------------------------------------------------------------------------
# Model runs
# --------------------------------------------------------------------------

def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


def compile_model(folder):
    target = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_bench", "-o", target,
                             *[os.path.join(ROOT, source) for source in SOURCES]],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stderr.strip()}")
    return target


def run_model(vvp, folder, name, parameters, mode, extra=()):
    """Codes of one model run, as (time_ns, code, delta) rows."""
    params = os.path.join(folder, f"{name}.params")
    out = os.path.join(folder, f"{name}.codes")
    write_parameters(params, parameters)
    result = subprocess.run(["vvp", "-n", vvp, f"+stillo_params={params}", f"+mode={mode}",
                             f"+out={out}", *extra], capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_codes(out)


def read_codes(path):
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no codes written")
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            try:
                time_ns, code, delta = float(words[0]), int(words[1]), int(words[2])
            except (ValueError, IndexError):
                raise ModelError(f"{path}: unparsed line {line.strip()!r}") from None
            if len(words) != 3 or not 0 <= code <= 1023 or delta not in (0, 1):
                raise ModelError(f"{path}: unparsed line {line.strip()!r}")
            rows.append((time_ns, code, delta))
    if not rows:
        raise ModelError(f"{path}: no codes")
    return rows


def edge_differences(rows, count=len(EDGE_DISTANCES)):
    """Delta-allowed code less full code of each input outside the kept
    range, low and high edge in turn for each distance, and the number of
    those inputs that took the delta path.

    The edge sequence ends with an anchor and an edge input for each of the
    2 count inputs, then the same inputs in full searches."""
    inputs = 2 * count
    if len(rows) < 3 * inputs:
        raise ModelError(f"{len(rows)} codes, at least {3 * inputs} expected for the edge sequence")
    tail = rows[-3 * inputs:]
    allowed, full = tail[1:2 * inputs:2], tail[2 * inputs:]
    if any(delta for _, _, delta in full):
        raise ModelError("a full search of the edge sequence took the delta path")
    differences = [a[1] - b[1] for a, b in zip(allowed, full)]
    return differences, sum(delta for _, _, delta in allowed)


def last_codes(rows, count):
    if len(rows) < count:
        raise ModelError(f"{len(rows)} codes, {count} expected")
    return [code for _, code, _ in rows[-count:]]


def ramp_codes(rows, start_ns=5000.0):
    """Codes of the histogram ramp, which starts after the first codes."""
    return [code for time_ns, code, _ in rows if time_ns > start_ns]


def compare(transistor, model, count=RAMP_CONVERSIONS):
    """Largest and mean transistor-minus-model code difference over the
    first conversions, in order, and the number whose path differs."""
    if len(transistor) != count:
        raise ModelError(f"transistor ramp has {len(transistor)} conversions, {count} expected")
    if len(model) < count:
        raise ModelError(f"model ramp has {len(model)} conversions, {count} expected")
    differences = [a["code"] - b[1] for a, b in zip(transistor, model)]
    paths = sum((a["path"] == "delta") != bool(b[2]) for a, b in zip(transistor, model))
    return max(abs(d) for d in differences), sum(differences) / count, paths


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def block_run(bench_name, header, netlist, folder, wanted):
    deck, command = blockrun.bench(bench_name)
    blockrun.simulate(blockrun.assemble(deck, header, netlist), folder, bench_name)
    return blockrun.post(command, folder, wanted)


def comparator_input(header, netlist, folder):
    """Input capacitances of the biased comparator, the DAC's load."""
    deck = os.path.join(ROOT, "model", "comparator_input.sp")
    blockrun.simulate(blockrun.assemble(deck, header, netlist), folder, "comparator_input")
    found = read_pairs(os.path.join(folder, "comparator_input.txt"), INPUT_NAMES)
    if found["nbias"] < NBIAS_ALIVE_V:
        raise ModelError(f"nbias is {found['nbias']:.3f} V, the bias generator is off")
    if not 0 < found["c_in_cross"] < min(found["c_in_top"], found["c_in_ref"]):
        raise ModelError("comparator input capacitances are not a passive pair")
    return {name: found[name] for name in INPUT_NAMES[1:]}


def switch_run(header, netlist, folder):
    """Switch resistance table from the sample_switch bench's sweep."""
    block_run("sample_switch", header, netlist, folder, ["ron_max_ohm"])
    return switch_resistance(adc.read_record(os.path.join(folder, "sample_switch_ron.txt"),
                                             ["v(dc_in)", "v(dc_vs)"], scale="v-sweep"))


def pedestal_run(header, netlist, folder):
    deck = os.path.join(ROOT, "model", "pedestal.sp")
    blockrun.simulate(blockrun.assemble(deck, header, netlist), folder, "pedestal")
    return read_pairs(os.path.join(folder, "pedestal.txt"), PEDESTAL_NAMES)


def dac_run(header, netlist, folder, load):
    deck = os.path.join(ROOT, "model", "dac.sp")
    lines = blockrun.assemble(deck, header, netlist).split("\n")
    lines.insert(3, ".param " + " ".join(f"{name}={value:.6g}" for name, value in load.items()))
    blockrun.simulate("\n".join(lines), folder, "dac")
    return read_pairs(os.path.join(folder, "dac.txt"), DAC_NAMES)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def seeded_header(header, seed, folder):
    with open(header) as handle:
        text = blockrun.mismatch_header(handle.read(), seed)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def dac_only(header, netlist, folder, vref, temp):
    """SNDR of the model on the corner's nominal DAC and sampling switch
    alone: no noise, offset, pedestal or wake-up, so that a slip in the DAC
    shows in a bench that is short at every corner."""
    load = comparator_input(header, netlist, os.path.join(folder, "comparator_input"))
    parameters = dac_parameters(dac_run(header, netlist, os.path.join(folder, "dac"), load))
    parameters.update(switch_run(header, netlist, os.path.join(folder, "sample_switch")))
    parameters.update({"vref": vref, "temp_c": temp, "noise_on": 0, "step_ns": 2.0})
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    vvp = compile_model(model_folder)
    sine = last_codes(run_model(vvp, model_folder, "sine", parameters, "sine",
                                [f"+bin={SINE_BIN}", f"+points={POINTS}"]), POINTS)
    return spectrum.sndr_db(sine, SINE_BIN), parameters["gain_top"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--dac-only", action="store_true")
    args = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not header or not netlist or not folder:
        adc.fail("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    vref = adc.vref_value()
    temp = adc.environment_value("SIGNOFF_TEMP")
    if args.seeds < 5:
        adc.fail("at least five seeds")
    if args.dac_only:
        try:
            sndr, gain_top = dac_only(header, netlist, folder, vref, temp)
        except (blockrun.RunError, ModelError, adc.RecordError, spectrum.SpectrumError) as error:
            adc.fail(str(error))
        adc.report("sndr_db", sndr)
        adc.report("gain_top", gain_top)
        return

    try:
        # nominal blocks
        load = comparator_input(header, netlist, os.path.join(folder, "comparator_input"))
        dac = dac_run(header, netlist, os.path.join(folder, "dac"), load)
        nominal = dac_parameters(dac)
        held = pedestal_run(header, netlist, os.path.join(folder, "pedestal"))
        nominal["pedestal"] = pedestal(held, dac, vref)
        nominal["pedestal_window"] = pedestal(held, dac, vref, "_window")
        nominal.update(switch_run(header, netlist, os.path.join(folder, "sample_switch")))
        noise = block_run("noise", header, netlist, os.path.join(folder, "noise"), ["vn_uv", "vn_window_uv"])
        startup = block_run("startup", header, netlist, os.path.join(folder, "startup"), ["settle_ns"])
        offset = block_run("offset", header, netlist, os.path.join(folder, "offset"),
                           ["vos_mv", "vos_window_mv"])
        nominal.update({"vref": vref, "temp_c": temp, "noise_rms": noise["vn_uv"] * 1e-6,
                        "noise_window": window_noise(noise), "wake_ns": startup["settle_ns"]})
        nominal.update(trip_points(offset))

        # mismatch, the same seeds for capacitors and transistors
        # Each seed keeps the nominal pedestal. The pedestal is a common-mode
        # charge split by the two holds, and the seed's comparator mismatch
        # is in its own offset run.
        seeded = []
        for seed in range(1, args.seeds + 1):
            seed_folder = os.path.join(folder, f"seed_{seed}")
            seed_header = seeded_header(header, seed, seed_folder)
            parameters = dict(nominal)
            parameters.update(dac_parameters(dac_run(seed_header, netlist,
                                                     os.path.join(seed_folder, "dac"), load)))
            trip = block_run("offset", seed_header, netlist, os.path.join(seed_folder, "offset"),
                             ["vos_mv", "vos_window_mv"])
            parameters.update(trip_points(trip))
            seeded.append((seed, parameters))

        # The transistor ramp runs after the blocks, not beside them, so
        # that the bench holds one core as signoff counts it. The CPU time
        # of blocks, ramp and model runs is taken between them.
        blocks_s = child_cpu_s()
        ramp_folder = os.path.join(folder, "ramp")
        blockrun.simulate(blockrun.assemble(os.path.join(ROOT, "model", "ramp.sp"), header, netlist),
                          ramp_folder, "ramp")
        ramp_s = child_cpu_s() - blocks_s
        record = adc.read_record(os.path.join(ramp_folder, "ramp.txt"), RAMP_NAMES)
        transistor, abandoned = adc.conversions(record)
        if abandoned:
            raise ModelError(f"{len(abandoned)} abandoned conversions on the transistor ramp")

        # model against transistors, nominal and silent as the transistors are
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        vvp = compile_model(model_folder)
        quiet = dict(nominal, noise_on=0, step_ns=1.0)
        model_ramp = run_model(vvp, model_folder, "delta", quiet, "delta")
        max_diff, mean_diff, path_diffs = compare(transistor, model_ramp)

        # inputs outside each part's own kept range, silent, offsets and weights kept
        edges = []
        for seed, parameters in [(0, nominal)] + seeded:
            rows = run_model(vvp, model_folder, f"edges_{seed}", dict(parameters, noise_on=0, step_ns=1.0),
                             "edges")
            differences, deltas = edge_differences(rows)
            edges.append({"seed": seed, "differences": differences, "deltas": deltas})

        # sine and ramp for each seed, with noise
        results = []
        for seed, parameters in seeded:
            noisy = dict(parameters, noise_on=1, seed=seed, step_ns=2.0)
            sine = last_codes(run_model(vvp, model_folder, f"sine_{seed}", noisy, "sine",
                                        [f"+bin={SINE_BIN}", f"+points={POINTS}"]), POINTS)
            fast = last_codes(run_model(vvp, model_folder, f"nyquist_{seed}", dict(noisy, step_ns=1.0),
                                        "sine", [f"+bin={NYQUIST_BIN}", f"+points={POINTS}"]), POINTS)
            # The ramp moves 1 LSB in 16 us, so a 100 ns step holds the input
            # 0.006 LSB late at worst, and the bus settles fully in each step.
            ramp_rows = run_model(vvp, model_folder, f"ramp_{seed}", dict(noisy, step_ns=100.0), "ramp",
                                  ["+per_code=16"])
            dnl, inl, missing = spectrum.linearity(ramp_codes(ramp_rows))
            results.append({"seed": seed, "sndr_db": spectrum.sndr_db(sine, SINE_BIN),
                            "sndr_nyquist_db": spectrum.sndr_db(fast, NYQUIST_BIN),
                            "dnl_max_lsb": float(np.max(np.abs(dnl))),
                            "inl_max_lsb": float(np.max(np.abs(inl))),
                            "missing_codes": missing, "sine": sine, "dnl": dnl.tolist(),
                            "inl": inl.tolist(), "offset_mv": parameters["offset"] * 1e3,
                            "offset_window_mv": parameters["offset_window"] * 1e3,
                            "gain_top": parameters["gain_top"]})
    except (blockrun.RunError, ModelError, adc.RecordError, spectrum.SpectrumError) as error:
        adc.fail(str(error))

    model_s = child_cpu_s() - blocks_s - ramp_s
    worst = min(results, key=lambda result: result["sndr_db"])
    with open(os.path.join(folder, "model_records.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER"), "nominal": nominal,
                   "transistor_ramp": [c["code"] for c in transistor],
                   "model_ramp": [row[1] for row in model_ramp[:RAMP_CONVERSIONS]],
                   "worst_seed": worst["seed"], "seeds": results, "edges": edges}, handle)

    for conversion, row in zip(transistor, model_ramp):
        print(f"ramp input {conversion['vin']:.5f} V: transistors {conversion['code']} "
              f"({conversion['path']}), model {row[1]} ({'delta' if row[2] else 'full'})")
    for result in results:
        print(f"seed {result['seed']}: sndr {result['sndr_db']:.2f} dB, nyquist "
              f"{result['sndr_nyquist_db']:.2f} dB, dnl {result['dnl_max_lsb']:.3f}, inl "
              f"{result['inl_max_lsb']:.3f} LSB, offset {result['offset_mv']:.3f} mV, "
              f"window {result['offset_window_mv']:.3f} mV")
    for edge in edges:
        print(f"edges of seed {edge['seed']} (0 nominal): delta less full "
              f"{' '.join(f'{d:+d}' for d in edge['differences'])}, {edge['deltas']} of "
              f"{len(edge['differences'])} on the delta path")
    print(f"cpu time: block runs {blocks_s:.0f} s, transistor ramp {ramp_s:.0f} s, "
          f"model runs {model_s:.0f} s")
    adc.report("sndr_db", worst["sndr_db"])
    adc.report("sndr_nyquist_db", min(result["sndr_nyquist_db"] for result in results))
    adc.report("max_diff_lsb", max_diff)
    adc.report("edge_diff_lsb", max(max(abs(d) for d in edge["differences"]) for edge in edges))
    adc.report("edge_deltas", sum(edge["deltas"] for edge in edges))
    adc.report("mean_diff_lsb", mean_diff)
    adc.report("path_diffs", path_diffs)
    adc.report("dnl_max_lsb", max(result["dnl_max_lsb"] for result in results))
    adc.report("inl_max_lsb", max(result["inl_max_lsb"] for result in results))
    adc.report("missing_codes", max(result["missing_codes"] for result in results))
    adc.report("gain_top", nominal["gain_top"])
    adc.report("pedestal_mv", nominal["pedestal"] * 1e3)
    adc.report("pedestal_window_mv", nominal["pedestal_window"] * 1e3)
    adc.report("vn_uv", nominal["noise_rms"] * 1e6)
    adc.report("vn_window_uv", nominal["noise_window"] * 1e6)
    adc.report("wake_ns", nominal["wake_ns"])


if __name__ == "__main__":
    main()
