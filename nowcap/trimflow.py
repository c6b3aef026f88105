"""trim_flow bench: the routed decoder's violations, and its slack at the kit's slow and fast Liberty."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

RUN = Path("build/trim/orfs")
BLOCK = "sky130hd/ldo_trim/base"
SDC = Path("flow/ldo_trim/ldo_trim.sdc")
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
OUTPUTS = 32
LATE, EARLY = 1.05, 0.95
UNCONSTRAINED = 1e29

ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PORT = re.compile(r"^port (sel\[\d+\]) setup (\S+) hold (\S+)$", re.MULTILINE)
LIMITS = re.compile(r"^limits slew (\d+) capacitance (\d+) fanout (\d+)$", re.MULTILINE)

STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_timing_derate -late {late}
set_timing_derate -early {early}

foreach port [get_ports sel*] {{
    puts "port [get_full_name $port] setup [get_property $port slack_max] hold [get_property $port slack_min]"
}}

# Ask for the fanout slack before the count: in this OpenROAD the count alone crashes (signal 11).
sta::max_fanout_check_slack
puts "limits slew [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] fanout [sta::max_fanout_violation_count]"
exit
"""


class BenchError(Exception):
    pass


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise BenchError(f"no {what} count in the route log")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Routing DRC and antenna violations left after detailed routing and its antenna repair."""
    drc = last_count(ROUTE_DRC, route_log, "DRC")
    listed = sum(1 for line in drc_report.splitlines() if line.strip().lower().startswith("violation type"))
    antenna = last_count(ANTENNA_NETS, route_log, "antenna")
    return max(drc, listed), antenna


def parse_sta(log):
    """Worst setup and hold slack over every output, and the slew, capacitance and fanout violations."""
    ports = PORT.findall(log)
    if len(ports) != OUTPUTS or len({name for name, _, _ in ports}) != OUTPUTS:
        raise BenchError(f"expected the slack of {OUTPUTS} outputs, found {len(ports)}")
    setup, hold = [], []
    for name, setup_text, hold_text in ports:
        try:
            values = float(setup_text), float(hold_text)
        except ValueError:
            raise BenchError(f"unreadable slack at {name}: {setup_text}, {hold_text}") from None
        if not all(math.isfinite(value) and abs(value) < UNCONSTRAINED for value in values):
            raise BenchError(f"{name} is unconstrained")
        setup.append(values[0])
        hold.append(values[1])
    limits = LIMITS.findall(log)
    if len(limits) != 1:
        raise BenchError("no slew, capacitance and fanout counts in the STA log")
    return min(setup), min(hold), sum(int(count) for count in limits[0])


def time_corner(corner, liberty, odb, spef, work):
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC.resolve(), spef=spef,
                                        late=LATE, early=EARLY))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"sta_{corner}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR|^Error", log, re.MULTILINE):
        raise BenchError(f"the STA at {corner} failed, see {work / f'sta_{corner}.log'}")
    return parse_sta(log)


def need(path):
    if not path.is_file():
        raise BenchError(f"there is no {path} (make trim)")
    return path


def read(path):
    try:
        return need(path).read_text()
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not a text report") from None


def main():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/trim/trim_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = RUN / "results" / BLOCK
    odb, spef = results / "6_final.odb", results / "6_final.spef"

    try:
        drc, antenna = route_violations(read(RUN / "logs" / BLOCK / "5_2_route.log"),
                                        read(RUN / "reports" / BLOCK / "5_route_drc.rpt"))
        for path in (RUN / "reports" / BLOCK / "drt_antennas.log", odb, spef, SDC):
            need(path)
        timing = {corner: time_corner(corner, pdk / LIBERTY / liberty, odb.resolve(), spef.resolve(), work)
                  for corner, liberty in CORNERS.items()}
    except (BenchError, OSError) as error:
        sys.exit(f"trim_flow: {error}")

    limits = sum(count for _, _, count in timing.values())
    print(f"routed: {drc} DRC, {antenna} antenna; STA: {limits} slew, capacitance and fanout")
    print(f"violations = {drc + antenna + limits}")
    for corner, (setup, hold, _) in timing.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
