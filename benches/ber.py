#!/usr/bin/env python3
"""Bit errors of the Chala model against input amplitude, over a long PRBS record."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMPLITUDES_MVPP = (0.2, 0.3, 0.5, 0.7, 1, 2, 3, 4, 5, 6, 10, 20, 40, 400)
BITS = 2000
INPUT_NOISE_UVRMS = 90.0
SEED = 1
JOBS = 2

# measured against asked input noise
NOISE_TOLERANCE = 0.05


class BerError(Exception):
    pass


def compile_bench(folder, parameters, overrides=None):
    """The bench with the model's parameter file, built in `folder`."""
    if not os.path.isfile(parameters):
        raise BerError(f"{parameters}: no such file")
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(parameters, os.path.join(folder, "model_parameters.svh"))
    binary = os.path.join(folder, "ber.vvp")
    command = ["iverilog", "-g2012", "-I", folder, "-o", binary]
    command += [f"-Pber_tb.{name}={value}" for name, value in (overrides or {}).items()]
    command += [os.path.join(ROOT, "model", "chala_model.sv"),
                os.path.join(ROOT, "benches", "ber_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BerError(f"iverilog failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return binary


def echoed(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BerError(f"{name}: printed {len(found)} times, expected once")
    return found[0]


def counts(text, amplitude, bits, noise_uvrms):
    """Bits and both slicers' errors of one run, checked against what it was given."""
    try:
        taken = float(echoed(text, "amplitude_mvpp"))
        counted = int(echoed(text, "bits"))
        errors = int(echoed(text, "errors"))
        held_errors = int(echoed(text, "held_errors"))
        measured = float(echoed(text, "input_noise_uvrms"))
    except ValueError as error:
        raise BerError(f"not a number: {error}")
    if abs(taken - amplitude) > 1e-6 * max(1.0, abs(amplitude)):
        raise BerError(f"the bench ran at {taken} mVpp, not {amplitude}")
    if counted != bits:
        raise BerError(f"the bench counted {counted} bits, not {bits}")
    for count in (errors, held_errors):
        if not 0 <= count <= counted:
            raise BerError(f"{count} errors in {counted} bits")
    if abs(measured - noise_uvrms) > NOISE_TOLERANCE * noise_uvrms + 1e-3:
        raise BerError(f"the input noise came to {measured} uVrms, not {noise_uvrms}")
    return counted, errors, held_errors


def run(binary, amplitude, bits, noise_uvrms=INPUT_NOISE_UVRMS, seed=SEED):
    """One record at one amplitude, logged beside the binary."""
    folder = os.path.dirname(binary)
    result = subprocess.run(
        ["vvp", "-n", binary, f"+amplitude_mvpp={amplitude}", f"+bits={bits}",
         f"+input_noise_uvrms={noise_uvrms}", f"+seed={seed}"],
        cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"ber_{amplitude:g}mvpp.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BerError(f"{amplitude:g} mVpp: the run stopped with status {result.returncode}, "
                       f"see {log}")
    try:
        return counts(result.stdout, amplitude, bits, noise_uvrms)
    except BerError as error:
        raise BerError(f"{amplitude:g} mVpp: {error}, see {log}")


def corner_of(parameters):
    folders = os.path.normpath(os.path.abspath(parameters)).split(os.sep)
    if len(folders) < 3 or folders[-3] != "model":
        raise BerError(f"{parameters}: no corner in its path, give --corner")
    return folders[-2]


def amplitude_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}")


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="model_parameters.svh from the model bench")
    parser.add_argument("output", help="CSV to write")
    parser.add_argument("--corner", help="by default the folder of a file that the model "
                        "bench wrote, .../model/CORNER/model_parameters.svh")
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--amplitudes", type=amplitude_list, default=AMPLITUDES_MVPP,
                        help="comma-separated, in mVpp")
    parser.add_argument("--input-noise-uvrms", type=float, default=INPUT_NOISE_UVRMS)
    parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)

    # A stale CSV must not outlive a failed sweep.
    if os.path.exists(options.output):
        os.remove(options.output)

    try:
        corner = options.corner or corner_of(options.parameters)
        folder = os.path.join(os.path.dirname(os.path.abspath(options.output)), "runs")
        binary = compile_bench(folder, options.parameters)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = [pool.submit(run, binary, amplitude, options.bits,
                                   options.input_noise_uvrms, options.seed)
                       for amplitude in options.amplitudes]
            results = [future.result() for future in futures]
    except BerError as error:
        print(f"ber: {error}", file=sys.stderr)
        return 1

    lines = [f"# corner {corner}, model parameters {options.parameters}, "
             f"input noise {options.input_noise_uvrms:g} uVrms from 10 kHz to 2 MHz, "
             f"seed {options.seed}",
             "amplitude_mvpp,bits,errors,ber,held_errors,held_ber"]
    for amplitude, (bits, errors, held_errors) in zip(options.amplitudes, results):
        lines.append(f"{amplitude:g},{bits},{errors},{errors / bits:.6g},"
                     f"{held_errors},{held_errors / bits:.6g}")
        print(f"ber {amplitude:g} mVpp: {errors} errors at 50 mV, {held_errors} at zero threshold, "
              f"in {bits} bits")
    with open(options.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
