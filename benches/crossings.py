#!/usr/bin/env python3
"""The crossings (make crossings): each block's shortest bench at the corners of benches/crossings.toml,
run with signoff sim two at a time, judged against the blocks' figures, and tabulated into
doc/crossings.md between its two result markers."""
import argparse
import concurrent.futures
import glob
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass

CONFIG = "benches/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"
BEGIN = "<!-- results -->"
END = "<!-- end of results -->"

CROSSINGS = ["ss_cold", "ff_hot_low", "ff_hot_high", "tt_wcs", "tt_bcs"]
# longest first, so that two at a time end together
BLOCK_BENCHES = ["bbpd_r5", "div_timing", "div_r1", "refbuf", "dco_ends", "phbuf", "dtc_range", "bias"]


@dataclass(frozen=True)
class Case:
    corner: str
    bench: str
    at: tuple = ()

    @property
    def name(self):
        return "/".join([self.corner, self.bench + "".join(f"_{key}{value}" for key, value in self.at)])

    @property
    def folder(self):
        return os.path.join(OUT, self.corner, self.bench + "".join(f"_{key}{value}" for key, value in self.at))

    def command(self):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner]
        for key, value in self.at:
            words += ["--at", f"{key}={value}"]
        return words + ["--out", self.folder]


CASES = [Case(corner, bench) for bench in BLOCK_BENCHES for corner in CROSSINGS]
CASES.insert(2, Case("ff_hot_high", "stress"))
# the divider above the DCO's top band at ff_cold (4.89 GHz in dco_tune)
CASES.insert(3, Case("ff_cold", "div_r1", (("fck", "5.2e9"),)))


@dataclass(frozen=True)
class Check:
    figure: str
    low: float = -math.inf
    high: float = math.inf
    about: str = ""

    def limit(self):
        if self.low == self.high:
            return f"{self.figure} = {self.low:g}"
        if self.high == math.inf:
            return f"{self.figure} >= {self.low:g}"
        if self.low == -math.inf:
            return f"{self.figure} <= {self.high:g}"
        return f"{self.figure} {self.low:g} to {self.high:g}"


CHECKS = {
    "bias": [Check("i_dco_ua", 50, about="the core left its zero state"),
             Check("t_start_us", 0, about="settled within the run"),
             Check("compl_max_pct", high=2)],
    "dco_ends": [Check("failed_windows", 0, 0), Check("f_low_ghz", high=2.8), Check("f_high_ghz", 3.0),
                 Check("overlap_min", 0.30)],
    "phbuf": [Check("edge_2080_ps", high=60)],
    "div_r1": [Check("ck8_per_div_p0", 2, 2), Check("ck8_per_div_p12", 3, 3), Check("ck8_per_div_p13", 3, 3),
               Check("ck8_per_div_p14", 3, 3), Check("n_p0", 15.5, 16.5), Check("n_p12", 27.5, 28.5),
               Check("n_p13", 28.5, 29.5), Check("n_p14", 29.5, 30.5)],
    "div_timing": [Check("timing_errors", 0, 0), Check("reset_errors", 0, 0), Check("held_high", 0, 0)],
    "dtc_range": [Check("failed_edges", 0, 0), Check("range_ps", 400, 892.5, about="LSB at most 3.5 ps")],
    "bbpd_r5": [Check("failed_meas", 0, 0), Check("sign_changes", 1, 1), Check("zero_ps", -5, 5),
                Check("wrong_beyond_5ps", 0, 0), Check("unheld_steps", 0, 0), Check("bb_delay_ps", high=1000)],
    "refbuf": [Check("failed_meas", 0, 0)],
    "stress": [Check("vce_max_v", high=1.6), Check("base_reversed", 0, 0)],
}

BLOCKS = {"bias": "bias from a supply ramp, its outputs forced over 0.6 to 1.4 V",
          "dco_ends": "dco with every load it has in the top (dco_rig)",
          "phbuf": "phbuf from a ring stage into four lane samplers",
          "div_r1": "div behind divbuf on a ring node fixture, p = 0, 12, 13, 14",
          "div_timing": "two divs behind divbufs, p written 3 and 7 ns after div_out, four resets",
          "dtc_range": "dtc from the divider's output stage, codes 0 and 255",
          "bbpd_r5": "bbpd from refbuf and the dtc, lead swept -20 to +20 ps",
          "refbuf": "refbuf from the 50 ohm source into the detector",
          "stress": "every block together, the largest Vce and the bias devices' base currents"}

# printed beside the judged figures
SHOWN = {
    "bias": ["vbg_v", "swing_track"],
    "dco_ends": ["overlap_low", "overlap_mid", "overlap_high", "range_low_mhz", "range_high_mhz"],
    "phbuf": ["swing_v", "delay_ps", "power_mw"],
    "div_r1": ["td_p0", "td_p12", "power_mw"],
    "div_timing": ["edge_dev_ps", "n27", "n31", "p2_changes", "first_cycles_a1"],
    "dtc_range": ["delay0_ps", "settle_ps"],
    "bbpd_r5": ["lead_err_ps", "power_mw"],
    "refbuf": ["delay_ps", "rise_ps", "fall_ps", "duty", "settle_ps", "power_mw"],
    "stress": ["vce_bias_v", "vce_dco_v", "vce_divbuf_v", "vce_phbuf_v", "vce_div_v", "vce_bbpd_v", "ib_bias_min_ua",
               "f_dco_ghz", "div_cycles"],
}

TABLE_ORDER = ["bias", "dco_ends", "phbuf", "div_r1", "div_timing", "dtc_range", "bbpd_r5", "refbuf", "stress"]

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_figures(text):
    """{name: last value} of the 'name = value' lines; a value that is no finite number is kept as None."""
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        word = match[2].rstrip(",")
        figures[match[1].lower()] = float(word) if NUMBER.fullmatch(word) and math.isfinite(float(word)) else None
    return figures


def read(path):
    with open(path, errors="replace") as stream:
        return stream.read()


@dataclass
class Result:
    case: Case
    status: str
    figures: dict
    failed: list
    reason: str = ""
    minutes: float = math.nan
    commit: str = ""


def judge(case, folder=None):
    """Read a case's run folder and hold its figures to the block's checks."""
    folder = folder or case.folder
    try:
        with open(os.path.join(folder, "crossing.json")) as stream:
            record = stream.read()
        with open(os.path.join(folder, "sim.out")) as stream:
            said = stream.read()
    except OSError:
        return Result(case, "not run", {}, [], "no record of a run")
    try:
        record = json.loads(record)
    except ValueError:
        record = None
    if not isinstance(record, dict) or not isinstance(record.get("returncode"), int):
        return Result(case, "fail", {}, [], "the run's record is garbled")
    minutes, commit = record.get("minutes"), str(record.get("commit", ""))
    if not isinstance(minutes, (int, float)):
        minutes = math.nan
    if "had not finished after" in said:
        return Result(case, "not finished", {}, [], "stopped after 30 minutes", minutes, commit)
    logs = glob.glob(os.path.join(folder, "spec", case.bench, "*", "run.log"))
    if len(logs) != 1:
        return Result(case, "fail", {}, [], "no run log" if not logs else "more than one run log", minutes, commit)
    text = read(logs[0])
    post = os.path.join(os.path.dirname(logs[0]), "post.log")
    if os.path.exists(post):
        text += "\n" + read(post)
    figures = read_figures(text)
    if record["returncode"] != 0:
        lines = [line for line in said.splitlines() if line.startswith(f"{case.bench} ")] or said.strip().splitlines()[-1:]
        return Result(case, "fail", figures, [], "signoff sim: " + (lines[0] if lines else "no output"), minutes, commit)
    failed = []
    for check in CHECKS[case.bench]:
        value = figures.get(check.figure)
        if value is None:
            failed.append(f"{check.figure} {'not a number' if check.figure in figures else 'missing'}")
        elif not check.low <= value <= check.high:
            failed.append(check.limit())
    return Result(case, "fail" if failed else "pass", figures, failed, minutes=minutes, commit=commit)


def number(value):
    if value is None:
        return "not a number"
    return f"{value:.4g}"


def figure_text(result):
    names = [check.figure for check in CHECKS[result.case.bench]] + SHOWN.get(result.case.bench, [])
    found = [f"{name} {number(result.figures[name])}" for name in names if name in result.figures]
    return ", ".join(found) or "none"


def command_text(case):
    return "`" + " ".join(case.command()[:-2]) + "`"


def limits_table():
    lines = ["| bench | block | passes when |", "|---|---|---|"]
    for bench in TABLE_ORDER:
        held = [check.limit() + (f" ({check.about})" if check.about else "") for check in CHECKS[bench]]
        lines.append(f"| {bench} | {BLOCKS[bench]} | {', '.join(held)} |")
    return "\n".join(lines)


def verdict(result):
    text = {"pass": "pass", "fail": "**fail**", "not finished": "**not finished**", "not run": "**not run**"}[result.status]
    why = "; ".join(result.failed) or result.reason
    return text + f": {why}" * bool(why)


def table(results):
    lines = []
    for corner in dict.fromkeys(result.case.corner for result in results):
        lines += [f"### {corner}", "", "| bench | figures | result | minutes | command |", "|---|---|---|---|---|"]
        for result in (one for one in results if one.case.corner == corner):
            bench = result.case.bench + "".join(f" at {key} = {value}" for key, value in result.case.at)
            wall = "" if math.isnan(result.minutes) else f"{result.minutes:.1f}"
            lines.append(f"| {bench} | {figure_text(result)} | {verdict(result)} | {wall} | {command_text(result.case)} |")
        lines.append("")
    return "\n".join(lines).rstrip("\n")


def write_doc(results, path=DOC):
    """Replace what lies between the markers of the results document; a document without them fails."""
    text = read(path)
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        raise ValueError(f"{path} lacks the markers {BEGIN} and {END}")
    commits = sorted({result.commit for result in results if result.commit})
    made = (f"From `make crossings` at commit {', '.join(commits)}, schematic, every run on one core."
            if commits else "No run was found.")
    body = "\n".join([BEGIN, "", made, "", limits_table(), "", table(results), "", END])
    with open(path, "w") as stream:
        stream.write(text[:start] + body + text[stop + len(END):])


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + "+changes" * bool(dirty.strip())


def run(case, made_at):
    os.makedirs(os.path.dirname(case.folder), exist_ok=True)
    started = time.monotonic()
    done = subprocess.run(case.command(), capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    minutes = (time.monotonic() - started) / 60
    os.makedirs(case.folder, exist_ok=True)
    with open(os.path.join(case.folder, "sim.out"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    with open(os.path.join(case.folder, "crossing.json"), "w") as stream:
        json.dump({"command": case.command(), "returncode": done.returncode, "minutes": round(minutes, 2),
                   "commit": made_at}, stream)
    print(f"{case.name}: exit {done.returncode} after {minutes:.1f} min", flush=True)


def order(case):
    corners = CROSSINGS + ["ff_cold"]
    return corners.index(case.corner), TABLE_ORDER.index(case.bench)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true", help="only tabulate the runs already made")
    parser.add_argument("--only", nargs="+", metavar="CORNER/BENCH", help="run these cases alone")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    if not args.report:
        chosen = [case for case in CASES if not args.only or case.name in args.only]
        if args.only and len(chosen) != len(args.only):
            parser.error("no such case; the cases are " + " ".join(case.name for case in CASES))
        made_at = commit()
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda case: run(case, made_at), chosen))
    results = [judge(case) for case in sorted(CASES, key=order)]
    write_doc(results)
    for result in results:
        print(f"{result.case.name}: {result.status}" + (f" ({'; '.join(result.failed) or result.reason})"
                                                         if result.status != "pass" else ""))
    return int(any(result.status != "pass" for result in results))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
