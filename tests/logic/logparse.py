#!/usr/bin/env python3
import glob
import json
import os
import re
import sys

INT = r"(0|[1-9][0-9]*)"
NUM = r"(-?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)"


class ParseError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            return fh.read()
    except OSError as exc:
        raise ParseError(f"cannot read {path}: {exc.strerror}")


def bench_lines(text):
    """The bench's own lines: simulator chatter (Verilator's '- ...' report,
    Icarus' VCD notes) and blank lines left out."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("- ") or s.startswith("VCD info:"):
            continue
        out.append(s)
    return out


def parse_bench(text):
    lines = bench_lines(text)
    if len(lines) < 2:
        raise ParseError("the bench printed fewer than two lines")
    m1 = re.fullmatch(r"failures = " + INT, lines[-2])
    m2 = re.fullmatch(r"checks = " + INT, lines[-1])
    if not m1 or not m2:
        raise ParseError(
            "the bench does not end with 'failures = N' and 'checks = N' "
            f"(last lines: {lines[-2]!r}, {lines[-1]!r})")
    for name in ("failures", "checks"):
        n = sum(1 for s in lines if s.startswith(name + " ="))
        if n != 1:
            raise ParseError(f"'{name} =' printed {n} times")
    return {"failures": int(m1.group(1)), "checks": int(m2.group(1))}


def parse_reset(text):
    found = [s.strip() for s in text.splitlines() if s.strip().startswith("unknown_bits")]
    if len(found) != 1:
        raise ParseError(f"'unknown_bits' printed {len(found)} times, not once")
    m = re.fullmatch(r"unknown_bits = " + INT, found[0])
    if not m:
        raise ParseError(f"garbled line {found[0]!r}")
    return {"unknown_bits": int(m.group(1))}


def _one_file(folder, patterns, what):
    for pat in patterns:
        hits = sorted(glob.glob(os.path.join(folder, pat)))
        if len(hits) > 1:
            raise ParseError(f"several {what} under {folder}: {hits}")
        if hits:
            return hits[0]
    raise ParseError(f"no {what} under {folder} ({', '.join(patterns)})")


def parse_route(text):
    """Violations left by detailed routing: the last
    '[INFO DRT-0199]   Number of violations = N.' line of 5_2_route.log."""
    hits = re.findall(r"Number of violations = " + INT + r"\.?\s*$", text, re.M)
    if not hits:
        raise ParseError("no 'Number of violations = N' line in the route log")
    return int(hits[-1])


def _sections(text):
    """6_finish.rpt: sections open with a '====' rule, a 'finish <command>'
    title and a '----' rule."""
    out = {}
    title = None
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if (line.startswith("finish ") and i > 0 and lines[i - 1].startswith("=====")):
            title = line[len("finish "):].strip()
            out.setdefault(title, [])
        elif title is not None:
            out[title].append(line)
    return {k: "\n".join(v) for k, v in out.items()}


def parse_finish_report(text):
    """Worst setup and hold slack from 6_finish.rpt: 'worst slack max X'
    (report_worst_slack) and every path slack of report_checks -path_delay max
    and min, which lists the worst path at each corner."""
    sec = _sections(text)
    if "report_worst_slack" not in sec:
        raise ParseError("no report_worst_slack section in the final report")
    ws = re.findall(r"^worst slack max " + NUM + r"\s*$", sec["report_worst_slack"], re.M)
    if len(ws) != 1:
        raise ParseError("no single 'worst slack max X' line in the final report")
    res = {}
    for kind, name in (("max", "setup_slack_ns"), ("min", "hold_slack_ns")):
        title = f"report_checks -path_delay {kind}"
        if title not in sec:
            raise ParseError(f"no '{title}' section in the final report")
        vals = []
        for line in sec[title].splitlines():
            if "slack (" not in line:
                continue
            m = re.fullmatch(r"\s*" + NUM + r"\s+slack \((?:MET|VIOLATED)\)\s*", line)
            if not m:
                raise ParseError(f"garbled slack line {line.strip()!r} in '{title}'")
            vals.append(m.group(1))
        if not vals:
            raise ParseError(f"no path slack in the '{title}' section")
        res[name] = min(float(v) for v in vals)
    res["setup_slack_ns"] = min(res["setup_slack_ns"], float(ws[0]))
    return res


def parse_metrics(data):
    """The flow's own metrics (6_report.json): finish__timing__setup__ws and
    finish__timing__hold__ws, worst over all corners."""
    if not isinstance(data, dict):
        raise ParseError("the metrics file is not a JSON object")
    out = {}
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns", "finish__timing__hold__ws")):
        if key not in data:
            raise ParseError(f"metric {key} missing")
        v = data[key]
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ParseError(f"metric {key} is not a number: {v!r}")
        out[name] = float(v)
    return out


def parse_flow(folder):
    """Figures from an ORFS run whose WORK_HOME is folder: the route log, the
    final timing report and the final metrics must all be there and readable.
    Slack is the lower of the report's and the metrics' figure."""
    route_log = _one_file(folder, ["logs/*/*/*/5_2_route.log"], "detailed-route log (5_2_route.log)")
    violations = parse_route(read_text(route_log))
    rpt = _one_file(folder, ["reports/*/*/*/6_finish.rpt"], "final timing report (6_finish.rpt)")
    slack = parse_finish_report(read_text(rpt))
    mfile = _one_file(folder, ["logs/*/*/*/6_report.json"], "final metrics (6_report.json)")
    try:
        metrics = parse_metrics(json.loads(read_text(mfile)))
    except ValueError as exc:
        raise ParseError(f"{mfile}: not JSON ({exc})")
    out = {"route_violations": violations}
    for k in ("setup_slack_ns", "hold_slack_ns"):
        out[k] = min(slack[k], metrics[k])
    return out


def main(argv):
    if len(argv) < 3 or argv[1] not in ("bench", "reset", "flow"):
        print("usage: logparse.py bench LOG [--strict] | reset LOG | flow DIR", file=sys.stderr)
        return 2
    kind, target = argv[1], argv[2]
    strict = "--strict" in argv[3:]
    try:
        if kind == "bench":
            figs = parse_bench(read_text(target))
        elif kind == "reset":
            figs = parse_reset(read_text(target))
        else:
            figs = parse_flow(target)
    except ParseError as exc:
        print(f"logparse {kind}: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if strict and kind == "bench" and (figs["failures"] != 0 or figs["checks"] < 100):
        print("logparse bench: failures or too few checks", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
