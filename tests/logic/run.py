#!/usr/bin/env python3
# rom_cal logic tests

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "tests" / "logic"
BUILD = ROOT / "build" / "logic"
sys.path.insert(0, str(ROOT / "scripts"))
from rom_array import CodeError, read_code  # noqa: E402

BENCHES = {
    "tb_rom_cal": [ROOT / "rtl" / "rom_cal.sv", HERE / "rom_model.sv", HERE / "tb_rom_cal.sv"],
    "tb_reset": [ROOT / "rtl" / "rom_cal.sv", HERE / "tb_reset.sv"],
    "tb_cal_top": [ROOT / "rtl" / "rom_cal.sv", ROOT / "benches" / "cal_top.sv", HERE / "rom_model.sv",
                   HERE / "tb_cal_top.sv"],
}

WRAPPER_MODES = {
    "read": ["-DCAL_READ"],
    "reserved": ["-DCAL_RESERVED"],
    "word17": ["-DCAL_WORD", "-DWORD_ADDR=17"],
}

CASES = [[f"+kmin={kmin}"] for kmin in range(1, 9)] + [
    ["+kmin=3", "+late_miss"],
    ["+kmin=8", "+late_miss"],
    ["+kmin=4", "+unknown_miss"],
    ["+kmin=8", "+unknown_miss"],
]


def compile_bench(name, defines=(), suffix=""):
    target = BUILD / f"{name}{suffix}.vvp"
    command = ["iverilog", "-g2012", *defines, "-s", name, "-o", str(target), *map(str, BENCHES[name])]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{name} does not compile:\n{result.stdout}{result.stderr}")
    return target


def simulate(vvp, arguments, log, code):
    result = subprocess.run(["vvp", "-n", str(vvp), f"+rom_hex={code}", *arguments],
                            capture_output=True, text=True, cwd=ROOT)
    log.write_text(result.stdout + result.stderr)
    figures = {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout)}
    if result.returncode != 0 or "errors" not in figures:
        raise RuntimeError(f"{vvp.name} {' '.join(arguments)} did not finish, see {log}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="rom_cal self-checking bench and reset test")
    parser.add_argument("--code", default=str(ROOT / "code" / "rom.hex"))
    code = Path(parser.parse_args(argv).code).resolve()
    failures = 0
    unknown_outputs = 0
    broken = 0
    BUILD.mkdir(parents=True, exist_ok=True)

    # Check the code and build the benches
    try:
        read_code(code)
        search = compile_bench("tb_rom_cal")
        reset = compile_bench("tb_reset")
        wrappers = {mode: compile_bench("tb_cal_top", defines, "_" + mode) for mode, defines in WRAPPER_MODES.items()}
    except (OSError, CodeError, RuntimeError) as error:
        print(f"cannot run: {error}")
        return 2

    # Run the search for every KMIN
    for arguments in CASES:
        label = " ".join(argument.lstrip("+") for argument in arguments)
        log = BUILD / ("tb_rom_cal_" + "_".join(re.sub(r"\W", "", a) for a in arguments) + ".log")
        try:
            figures = simulate(search, arguments, log, code)
        except RuntimeError as error:
            print(f"{label}: cannot run: {error}")
            broken += 1
            continue
        failures += figures["errors"]
        print(f"{label}: {'pass' if figures['errors'] == 0 else 'FAIL'} ({figures['errors']} errors)")

    # Follow the wrapper's address sequences
    for mode, vvp in wrappers.items():
        try:
            figures = simulate(vvp, ["+kmin=2"], BUILD / f"tb_cal_top_{mode}.log", code)
        except RuntimeError as error:
            print(f"cal_top {mode}: cannot run: {error}")
            broken += 1
            continue
        failures += figures["errors"]
        print(f"cal_top {mode}: {'pass' if figures['errors'] == 0 else 'FAIL'} ({figures['errors']} errors)")

    # Run the reset test
    try:
        figures = simulate(reset, [], BUILD / "tb_reset.log", code)
        if "unknown_outputs" not in figures:
            raise RuntimeError("tb_reset printed no unknown_outputs")
    except RuntimeError as error:
        print(f"reset: cannot run: {error}")
        broken += 1
    else:
        failures += figures["errors"]
        unknown_outputs += figures["unknown_outputs"]
        print(f"reset: {figures['errors']} errors, {figures['unknown_outputs']} unknown outputs "
              f"in {figures.get('samples', 0)} samples")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
