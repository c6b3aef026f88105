"""trim_logic bench: the decoder's testbench in Icarus, on the RTL and on the routed netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

TESTBENCH = Path("rtl/ldo_trim_tb.sv")
RTL = Path("rtl/ldo_trim.sv")
ROUTED = Path("build/trim/orfs/results/sky130hd/ldo_trim/base/6_final.odb")
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CODES = 32

SUMMARY = re.compile(r"^ldo_trim_tb: codes (\d+) failures (\d+) unknowns (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def parse_summary(log):
    """Failures and unknowns from one testbench run, which must have covered every code."""
    found = SUMMARY.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one summary line from the testbench, found {len(found)}")
    codes, failures, unknowns = (int(value) for value in found[0])
    if codes != CODES:
        raise BenchError(f"the testbench ran {codes} codes, not {CODES}")
    return failures, unknowns


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    return result.stdout


def powered_netlist(odb, out, work):
    """The routed block with its power pins, written from the flow's final database."""
    script = work / "write_verilog.tcl"
    script.write_text(f"read_db {{{odb}}}\nwrite_verilog -include_pwr_gnd {{{out}}}\nexit\n")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / "write_verilog.log")
    if not out.is_file():
        raise BenchError(f"openroad did not write {out}")


def simulate(name, sources, defines, work):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [f"-D{define}" for define in defines]
        + [str(source) for source in sources], work / f"{name}.compile.log")
    return parse_summary(run(["vvp", "-n", str(image)], work / f"{name}.log"))


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / CELL_MODELS
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/trim/trim_logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        if not ROUTED.is_file():
            raise BenchError(f"there is no routed decoder at {ROUTED} (make trim)")
        routed = work / "ldo_trim_routed.v"
        powered_netlist(ROUTED.resolve(), routed, work)

        results = {
            "RTL": simulate("rtl", [TESTBENCH, RTL], [], work),
            "routed netlist": simulate(
                "routed", [TESTBENCH, routed, models / "primitives.v", models / "sky130_fd_sc_hd.v"],
                ["FUNCTIONAL", "UNIT_DELAY=#1", "USE_POWER_PINS"], work),
        }
    except (BenchError, OSError) as error:
        sys.exit(f"trim_logic: {error}")

    for name, (failures, unknowns) in results.items():
        print(f"{name}: {CODES} codes, {failures} failing, {unknowns} unknown after power-up")
    print(f"failures = {sum(failures for failures, _ in results.values())}")
    print(f"unknowns = {sum(unknowns for _, unknowns in results.values())}")


if __name__ == "__main__":
    main()
