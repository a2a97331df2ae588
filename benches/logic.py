#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
RTL = ["rtl/sar_ctrl.sv"]
GATES = ["build/gates/sar_ctrl_gates.v", str(CELLS / "sg13g2_udp.v"), str(CELLS / "sg13g2_stdcell.v")]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The one integer printed as 'name = N' by a finished run."""
    values = re.findall(r"^%s = (.*)$" % re.escape(name), text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("%d lines of %s" % (len(values), name))
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError("%s = %r is not a count" % (name, values[0]))
    if not re.search(r"\$finish called", text):
        raise BenchError("the run did not reach its end")
    return int(values[0])


def simulate(name, top, sources, folder):
    image = folder / (name + ".vvp")
    log = folder / (name + ".log")
    compiled = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-o", str(image), "-s", top] + sources,
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("%s does not compile:\n%s" % (name, compiled.stderr))
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError("%s exited with %d, log in %s" % (name, ran.returncode, log))
    return ran.stdout


def reset_test(name, sources, folder):
    text = simulate(name, "logic_reset", sources + ["benches/logic_reset.sv"], folder)
    if read_figure(text, "reset_checks") == 0:
        raise BenchError("%s looked at no output" % name)
    for line in text.splitlines():
        if line.startswith("unknown output"):
            print("%s: %s" % (name, line))
    return read_figure(text, "reset_unknowns")


def logic_bench(name, sources, folder):
    text = simulate(name, "logic_bench", sources + ["model/chramp_model.sv", "benches/logic_bench.sv"], folder)
    if read_figure(text, "logic_coded") == 0:
        raise BenchError("%s checked no code" % name)
    for line in text.splitlines():
        if line.startswith("failure at"):
            print("%s: %s" % (name, line))
    return read_figure(text, "failures")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / GATES[0]).is_file():
        raise BenchError("no gate netlist: run make gates")

    unknowns = {"rtl": reset_test("reset_rtl", RTL, folder),
                "gates": reset_test("reset_gates", GATES, folder)}
    failures = {"rtl": logic_bench("bench_rtl", RTL, folder),
                "gates": logic_bench("bench_gates", GATES, folder)}

    for view in ("rtl", "gates"):
        print("reset_unknowns_%s = %d" % (view, unknowns[view]))
        print("failures_%s = %d" % (view, failures[view]))
    print("reset_unknowns = %d" % sum(unknowns.values()))
    print("failures = %d" % sum(failures.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print("logic: %s" % error)
        sys.exit(1)
