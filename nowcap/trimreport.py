"""The production trim's record page, from the trim_search runs that make trimsearch leaves."""

from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from nowcap.trimsearch import LOG_NAME, STEP_UV, TrimSearchError, figures, read_log

SAMPLES = 30
COMMAND = "make trimsearch"

# 0.75% and 0.5% of 1.2 V
LIMIT_V = (1.191, 1.209)
AIM_V = (1.194, 1.206)


@dataclass(frozen=True)
class Case:
    folder: str
    title: str
    corner: str
    reference_v: float


CASES = (
    Case("tt", "Typical corner, reference at 0.8 V", "tt", 0.8),
    Case("ref_low", "Reference 2% low (0.784 V)", "tt", 0.784),
    Case("ref_high", "Reference 2% high (0.816 V)", "tt", 0.816),
    Case("slow", "Slow corner", "slow", 0.8),
    Case("fast", "Fast corner", "fast", 0.8),
)


class ReportError(Exception):
    """The runs cannot give a page."""


@dataclass
class CaseResult:
    case: Case
    samples: dict[int, dict[str, float]] = field(default_factory=dict)
    failures: dict[int, str] = field(default_factory=dict)

    def worst_low(self) -> tuple[int, float]:
        return min(((n, s["trimmed_vout_min_v"]) for n, s in self.samples.items()), key=lambda item: item[1])

    def worst_high(self) -> tuple[int, float]:
        return max(((n, s["trimmed_vout_max_v"]) for n, s in self.samples.items()), key=lambda item: item[1])

    def outside(self, bounds: tuple[float, float]) -> list[int]:
        low, high = bounds
        return sorted(n for n, s in self.samples.items()
                      if s["trimmed_vout_min_v"] < low or s["trimmed_vout_max_v"] > high)


def sample_folders(spec: Path) -> dict[int, Path]:
    """Run folders of one signoff sim run by sample number."""
    folders = {}
    for path in sorted((spec / "trim_search").glob("*_sample_*")):
        match = re.fullmatch(r".*_sample_(\d+)", path.name)
        if match and path.is_dir():
            folders[int(match.group(1))] = path
    return folders


def read_case(runs: Path, case: Case) -> CaseResult:
    spec = runs / case.folder / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing, so case {case.folder} did not run")
    result = CaseResult(case)
    folders = sample_folders(spec)
    for number in range(1, SAMPLES + 1):
        folder = folders.get(number)
        if folder is None:
            result.failures[number] = "no run folder"
            continue
        try:
            text = (folder / LOG_NAME).read_text()
        except OSError as error:
            result.failures[number] = f"no log ({error.strerror})"
            continue
        try:
            sample = figures(read_log(text))
        except TrimSearchError as error:
            result.failures[number] = str(error)
            continue
        if abs(sample["trim_ref_v"] - case.reference_v) > 1e-6:
            result.failures[number] = f"the reference was {sample['trim_ref_v']:g} V, not {case.reference_v:g} V"
            continue
        result.samples[number] = sample
    extra = sorted(number for number in folders if number > SAMPLES)
    if extra:
        raise ReportError(f"{spec} holds sample {extra[0]}, beyond the {SAMPLES} expected")
    return result


def _samples(numbers: list[int]) -> str:
    if not numbers:
        return "none"
    return f"{len(numbers)} ({', '.join(str(n) for n in numbers)})"


def _codes(result: CaseResult) -> str:
    counts = Counter(round(s["trim_code"]) for s in result.samples.values())
    return ", ".join(f"{code} ({counts[code]})" for code in sorted(counts))


def case_table(result: CaseResult) -> list[str]:
    rows = []
    if result.samples:
        low_sample, low = result.worst_low()
        high_sample, high = result.worst_high()
        spreads = [s["trimmed_spread_mv"] for s in result.samples.values()]
        untrimmed = [s["vout_code0_v"] for s in result.samples.values()]
        rows += [
            ("untrimmed output at the production point", f"{min(untrimmed):.4f} to {max(untrimmed):.4f} V"),
            ("codes used (samples)", _codes(result)),
            ("lowest trimmed output", f"{low:.4f} V (sample {low_sample})"),
            ("highest trimmed output", f"{high:.4f} V (sample {high_sample})"),
            ("spread over line, load and temperature", f"{min(spreads):.2f} to {max(spreads):.2f} mV"),
            ("samples outside 0.75% (1.191 to 1.209 V)", _samples(result.outside(LIMIT_V))),
            ("samples outside 0.5% (1.194 to 1.206 V)", _samples(result.outside(AIM_V))),
        ]
    rows.append(("runs that gave no figures", _samples(sorted(result.failures))))

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - item", "     - result"]
    for item, value in rows:
        lines += [f"   * - {item}", f"     - {value}"]
    for number, reason in sorted(result.failures.items()):
        lines += ["", f"Sample {number} gave no figures: {reason}."]
    return lines


def page(results: list[CaseResult]) -> str:
    lines = [
        ".. Generated by nowcap/trimreport.py from the trim_search runs of make trimsearch. Do not edit by hand.",
        "",
        "Production trim",
        "===============",
        "",
        "Each part is trimmed once on the tester, with en high and code 0 at 1.8 V, 5 mA and 27 C. The",
        "tester reads vout, takes the code as round((1.2 V - vout) / step), clamped to -16 to",
        f"15, writes it to trim4 to trim0 and reads vout again. The step is fixed at {STEP_UV / 1e3:g} mV,",
        "the divider's design value of one 360 Ohm string unit over the 160 kOhm below fb at code 0",
        "(0.225% of 1.2 V), so no part is measured at a second code. The part then holds its code over",
        "line (1.62 and 1.98 V) and load (0.5 and 10 mA) at -40, 27 and 125 C, twelve points in all,",
        "and the lowest and highest of these are its trimmed output. The target is 0.75% of 1.2 V",
        "(1.191 to 1.209 V) on every sample, and 0.5% (1.194 to 1.206 V) is the aim.",
        "",
        "The trim_search bench runs this on one mismatch sample a run. The sign-off runs it at tt with",
        "the reference at 0.8 V on its 30 fixed-seed samples (rows trimmed_vout_low and",
        "trimmed_vout_high, with the 0.5% aim as stretch rows). The cases below repeat it with the",
        "reference 2% off either way and at the slow and fast corners, on the same 30 seeds. At the",
        "slow and fast corners the production read is still taken at 1.8 V and 27 C, because that is",
        "where the tester trims, and the corner's own supply and temperature are among the twelve",
        "points. The reference reaches the deck as the parameter vref.",
        "",
        f"Every figure on this page comes from ``{COMMAND}``, and nowcap/trimreport.py writes the page",
        "from the run folders it leaves in build/trimsearch.",
        "",
    ]
    for result in results:
        case = result.case
        title = case.title
        lines += [title, "-" * len(title), ""]
        options = f"--corner {case.corner} --samples {SAMPLES}"
        if case.reference_v != 0.8:
            options += f" --at vref={case.reference_v:g}"
        lines += [f"``signoff sim signoff/ldo.toml trim_search {options}``, {len(result.samples)} of {SAMPLES} "
                  "runs gave figures.", ""]
        lines += case_table(result)
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m nowcap.trimreport", description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with one signoff sim output folder a case")
    parser.add_argument("--out", required=True, help="the page to write")
    arguments = parser.parse_args(argv)

    try:
        results = [read_case(Path(arguments.runs), case) for case in CASES]
    except ReportError as error:
        print(f"trimreport: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(page(results))
    print(f"trimreport: wrote {arguments.out}")

    failed = sum(len(result.failures) for result in results)
    if failed:
        print(f"trimreport: {failed} runs gave no figures; the page lists them", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
