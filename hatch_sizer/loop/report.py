"""Run report of the sizing loop: doc/loop/<cell>.rst and its plot, from the candidate log and the search's
summary.

python3 -m hatch_sizer.loop.report CELL [--log FILE] [--reference FILE] [--summary FILE] [--doc FILE] [--plot FILE]
"""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from hatch_sizer import space
from hatch_sizer.build import Cell
from hatch_sizer.loop import log, select as S

SUMMARY = "search.json"
# the search aims 5% inside the bound, the agreement that the rerun bench allows
AIM = 0.95

FIGURES = [
    ("D-to-Q (ps)", "dq_ps", 1),
    ("Setup, D rising (ps)", "setup_rise_ps", 1),
    ("Setup, D falling (ps)", "setup_fall_ps", 1),
    ("Clock-to-Q, Q rising (ps)", "c2q_rise_ps", 1),
    ("Clock-to-Q, Q falling (ps)", "c2q_fall_ps", 1),
    ("Hold (ps)", "hold_ps", 1),
    ("Energy at 0% (fJ)", "energy0_fj", 2),
    ("Energy at 10% (fJ)", "energy_fj", 2),
    ("Energy at 100% (fJ)", "energy100_fj", 2),
    ("CLK pin (fF)", "clk_pin_ff", 2),
    ("D pin (fF)", "d_pin_ff", 2),
    ("Leakage (nW)", "leak_nw", 2),
]


class ReportError(RuntimeError):
    """A summary, log or figure that the report can't use."""


# summary

def need(table: dict, key: str, kind, where: str):
    value = table.get(key) if isinstance(table, dict) else None
    kinds = kind if isinstance(kind, tuple) else (kind,)
    if value is None and type(None) in kinds:
        return None
    if isinstance(value, bool) and bool not in kinds or not isinstance(value, kinds):
        raise ReportError(f"{where}: no {key} of the right type")
    return value


def candidate_fields(table, where: str, stats: bool = False) -> dict:
    need(table, "label", str, where)
    vector = need(table, "vector", dict, where)
    if not vector or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in vector.values()):
        raise ReportError(f"{where}: the vector is not a table of numbers")
    if stats:
        need(table, "dq_ratio", (int, float), where)
        need(table, "energy_ratio", (int, float), where)
    return table


def read_summary(path: Path) -> dict:
    try:
        summary = json.loads(path.read_text())
    except OSError as exc:
        raise ReportError(f"no run summary at {path}: {exc.strerror}") from None
    except json.JSONDecodeError as exc:
        raise ReportError(f"{path}: not JSON ({exc.msg} at line {exc.lineno})") from None
    where = str(path)
    for key, kind in (("command", str), ("commit", str), ("seed", int), ("budget", int), ("workers", int),
                      ("cores", int), ("evaluated", int), ("new", int), ("valid", int), ("seconds", (int, float)),
                      ("candidate_seconds", (int, float)),
                      ("exploratory", bool), ("classes", list)):
        need(summary, key, kind, where)
    candidate_fields(summary.get("start"), f"{where}: start")
    if summary.get("winner") is not None:
        candidate_fields(summary["winner"], f"{where}: winner")
    elif "winner" not in summary:
        raise ReportError(f"{where}: no winner (null when there is none)")
    for index, entry in enumerate(summary["classes"]):
        place = f"{where}: class {index + 1}"
        need(entry, "sites", int, place)
        need(entry, "evaluated", int, place)
        if need(entry, "best", (dict, type(None)), place) is not None:
            candidate_fields(entry["best"], f"{place}: best", stats=True)
    return summary


# log

def find(entries: list[dict], vector: dict, what: str) -> dict:
    """The last judged evaluate line of a vector."""
    key = log.vector_key(vector)
    found = [entry for entry in entries if entry["step"] == "evaluate" and entry["result"] != "error"
             and log.vector_key(entry["vector"]) == key]
    if not found:
        raise ReportError(f"the log has no evaluate line of the vector of the {what}")
    return found[-1]


def classify(entries: list[dict], reference: dict, bounds: S.Bounds) -> list[tuple[dict, str]]:
    """Each evaluate line with 'meets' (every rule and both bounds), 'refused' (figures, but a bound or the
    mismatch samples refuse it) or 'failed' (no figures)."""
    mismatch = [entry for entry in entries if entry["step"] == "mismatch"]
    found = []
    for entry in entries:
        if entry["step"] != "evaluate" or entry["result"] == "error":
            continue
        if entry["result"] != "pass":
            found.append((entry, "failed"))
        elif S.qualifies(entry, reference, mismatch, bounds) is None:
            found.append((entry, "meets"))
        else:
            found.append((entry, "refused"))
    return found


# page

def duration(seconds: float) -> str:
    if seconds < 90:
        return f"{seconds:.0f} s"
    minutes = round(seconds / 60)
    if minutes < 60:
        return f"{minutes} min"
    return f"{minutes // 60} h {minutes % 60} min"


def plural(number: int, word: str) -> str:
    return f"{number} {word}" + ("" if number == 1 else "s")


def vector_text(vector: dict) -> str:
    return ", ".join(f"{name} {value:g}" for name, value in sorted(vector.items()))


def table(headings: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines + [""]


def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(log.ROOT)) if path.is_relative_to(log.ROOT) else str(path)


def render(cell: str, summary: dict, entries: list[dict], reference: dict, bounds: S.Bounds,
           plot: str, generator: str, sources: list[str]) -> str:
    start = find(entries, summary["start"]["vector"], "start")
    winner = find(entries, summary["winner"]["vector"], "winner") if summary["winner"] else None
    if winner is not None:
        reason = S.qualifies(winner, reference, [e for e in entries if e["step"] == "mismatch"], bounds)
        if reason:
            raise ReportError(f"the summary's winner {winner['label']} does not qualify: {reason}")

    lines = [f".. Generated by hatch_sizer/loop/report.py as {generator}",
             f"   from {', '.join(sources)}. Do not edit, run the command again.", "",
             f"{cell} sizing run", "=" * len(f"{cell} sizing run"), ""]

    # outcome
    earlier = summary["evaluated"] - summary["new"]
    text = (f"The loop was run as ``{summary['command']}`` on commit {summary['commit']}. It evaluated "
            f"{plural(summary['evaluated'], 'candidate')}, {summary['valid']} of them valid"
            + (f" ({earlier} of them taken from the log of an earlier run of the same command)" if earlier else "")
            + f". The candidates took {duration(summary['candidate_seconds'])} of worker time in all, and this run "
            f"{duration(summary['seconds'])} with {plural(summary['workers'], 'worker')} on "
            f"{plural(summary['cores'], 'core')}.")
    if summary["exploratory"]:
        text += (f" This walk went past the start's width of {start['sites']} sites and is exploratory. It gives "
                 f"the least width at which the bounds are met, and its result is not committed. "
                 f"``cells/{cell}/sizes.toml`` keeps the start until the start is changed through the design review.")
    if winner is not None:
        found = S.ratios(winner, reference)
        walk = "The walk" if summary["exploratory"] else "The search"
        text += (f" {walk} chose ``{winner['label']}``, {winner['sites']} sites ({winner['area_um2']:.2f} um2) "
                 f"against the start's {start['sites']} sites ({start['area_um2']:.2f} um2). Its D-to-Q is {found['tt']['dq_ratio']:.3f} and "
                 f"{found['ss']['dq_ratio']:.3f} times tgff_1's at tt and ss, and its energy per cycle "
                 f"{found['tt']['energy_ratio']:.3f} and {found['ss']['energy_ratio']:.3f} times, against "
                 f"bounds of {bounds.dq_ratio:g} and {bounds.energy_ratio:g}.")
    lines += [text, ""]
    if winner is None:
        lines += no_winner(cell, summary, entries, reference, bounds, start)

    lines += ["Run", "---", ""]
    lines += table(["Item", "Value"], [
        ["Command", f"``{summary['command']}``"],
        ["Seed", str(summary["seed"])],
        ["Budget (candidates)", str(summary["budget"])],
        ["Candidates evaluated", str(summary["evaluated"])],
        ["Candidates valid", str(summary["valid"])],
        ["Candidates taken from an earlier run", str(earlier)],
        ["Worker time of the candidates", f"{duration(summary['candidate_seconds'])}"],
        ["Time of this run", f"{duration(summary['seconds'])} ({summary['seconds']:.0f} s)"],
        ["Workers and cores", f"{plural(summary['workers'], 'worker')}, {plural(summary['cores'], 'core')}"],
        ["Commit", summary["commit"]],
        ["Exploratory", "yes" if summary["exploratory"] else "no"],
    ])

    chosen = winner or start
    lines += ["Size vector", "-----------", ""]
    if winner is not None:
        lines += ["Widths and lengths are in um.", ""]
        names = sorted(set(start["vector"]) | set(winner["vector"]))
        rows = [[name, value(start["vector"], name), value(winner["vector"], name),
                 change(start["vector"], winner["vector"], name)] for name in names]
        lines += table(["Name", f"Start ({start['label']})", f"Chosen ({winner['label']})", "Change"], rows)
    else:
        lines += [f"No vector was chosen, so the start ({start['label']}) stands: {vector_text(start['vector'])}.", ""]

    lines += ["Figures", "-------", ""]
    if chosen["result"] == "pass":
        what = "chosen vector" if winner is not None else "start"
        lines += [f"The {what} beside tgff_1, from the loop's own benches on the extracted netlists.", ""]
        lines += figures_table(cell, chosen, reference)
    else:
        lines += [f"The start has no figures in the log, because it failed at ``{chosen.get('rule')}`` "
                  f"({chosen.get('reason')}).", ""]

    lines += ["Area classes", "------------", ""]
    lines += ["The best candidate that the search found in each area class, with its ratios to tgff_1's figures "
              "(each the worse of tt and ss).", ""]
    rows = []
    for entry in summary["classes"]:
        best = entry["best"]
        if best is None:
            rows.append([str(entry["sites"]), str(entry["evaluated"]), "none valid", "", "", ""])
        else:
            agree(find(entries, best["vector"], f"best of {entry['sites']} sites"), best, reference)
            rows.append([str(entry["sites"]), str(entry["evaluated"]), f"{best['dq_ratio']:.3f}",
                         f"{best['energy_ratio']:.3f}", best["label"], vector_text(best["vector"])])
    lines += table(["Sites", "Evaluated", "D-to-Q ratio", "Energy ratio", "Candidate", "Vector"], rows)

    counts = {kind: sum(1 for _, k in classify(entries, reference, bounds) if k == kind)
              for kind in ("meets", "refused", "failed")}
    lines += ["Candidates", "----------", ""]
    lines += [f".. figure:: {plot}", "   :width: 80%",
              f"   :alt: Area against D-to-Q ratio of every candidate of {cell}", "",
              f"   Area against the worse D-to-Q ratio of tt and ss for every judged candidate in the log: "
              f"{counts['meets']} that meet every rule (filled), {counts['refused']} refused by a bound or the "
              f"mismatch samples (open) and {counts['failed']} that failed before their figures (crosses along "
              f"the top). The solid line is the bound of {bounds.dq_ratio:g} and the dashed line the search's "
              f"aim of {bounds.dq_ratio * AIM:.2f}. Generated by the same command as this page.", ""]
    return "\n".join(lines)


def agree(entry: dict, best: dict, reference: dict) -> None:
    """The summary's ratios of a class's best are those of its log line."""
    if entry["result"] != "pass":
        raise ReportError(f"the summary's best {best['label']} is a {entry['result']} line in the log")
    found = S.ratios(entry, reference)
    for name in ("dq_ratio", "energy_ratio"):
        if not math.isclose(best[name], S.worst(found, name), rel_tol=1e-3):
            raise ReportError(f"the summary gives {best['label']} {name} {best[name]:g} and the log "
                              f"{S.worst(found, name):.4f}")


def no_winner(cell: str, summary: dict, entries: list[dict], reference: dict, bounds: S.Bounds,
              start: dict) -> list[str]:
    lines = [f"No candidate was chosen, so ``cells/{cell}/sizes.toml`` keeps the start ({start['label']}, "
             f"{start['sites']} sites)."]
    found = S.ranked(entries, reference, bounds)
    if found:
        lines[0] += (f" {len(found)} candidates in the log meet the bounds and pass the mismatch samples, but the "
                     f"search committed none of them, so the reason is in the search's output.")
        return lines + [""]
    reason = S.qualifies(start, reference, [e for e in entries if e["step"] == "mismatch"], bounds)
    lines[0] += (f" None of the candidates in the log meets every rule. The start is refused ({reason}), "
                 f"and so are the smallest candidates:")
    lines.append("")
    try:
        S.select(entries, reference, bounds)
    except S.SelectError as exc:
        lines += [f"* {line.strip()}" for line in str(exc).splitlines()[1:]]
    passed = [entry for entry, kind in classify(entries, reference, bounds) if kind != "failed"]
    if passed:
        least = min(passed, key=lambda entry: S.worst(S.ratios(entry, reference), "dq_ratio"))
        lines += ["", f"The least D-to-Q ratio in the log is {S.worst(S.ratios(least, reference), 'dq_ratio'):.3f} "
                  f"times tgff_1's, reached by ``{least['label']}`` of {least['sites']} sites "
                  f"({vector_text(least['vector'])})."]
    return lines + [""]


def value(vector: dict, name: str) -> str:
    return f"{vector[name]:g}" if name in vector else "absent"


def change(start: dict, chosen: dict, name: str) -> str:
    if name not in start or name not in chosen:
        return ""
    difference = chosen[name] - start[name]
    return "" if math.isclose(difference, 0, abs_tol=1e-9) else f"{difference:+.2f}"


def number(entry: dict, corner: str, name: str) -> float:
    value = (entry.get("figures") or {}).get(corner, {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{entry['cell']} {entry['label']} has no {name} at {corner}")
    return float(value)


def figures_table(cell: str, chosen: dict, reference: dict) -> list[str]:
    found = S.ratios(chosen, reference)
    rows = [["Sites", str(chosen["sites"]), str(reference["sites"]), str(chosen["sites"]), str(reference["sites"])],
            ["Area (um2)", f"{chosen['area_um2']:.2f}", f"{reference['area_um2']:.2f}",
             f"{chosen['area_um2']:.2f}", f"{reference['area_um2']:.2f}"]]
    for heading, name, digits in FIGURES:
        row = [heading]
        for corner in S.CORNERS:
            row += [f"{number(chosen, corner, name):.{digits}f}", f"{number(reference, corner, name):.{digits}f}"]
        rows.append(row)
    rows.append(["D-to-Q ratio", f"{found['tt']['dq_ratio']:.3f}", "1", f"{found['ss']['dq_ratio']:.3f}", "1"])
    rows.append(["Energy ratio", f"{found['tt']['energy_ratio']:.3f}", "1", f"{found['ss']['energy_ratio']:.3f}",
                 "1"])
    return table(["Figure", f"{cell}, tt", "tgff_1, tt", f"{cell}, ss", "tgff_1, ss"], rows)


# plot

def draw(cell: str, summary: dict, entries: list[dict], reference: dict, bounds: S.Bounds, out: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    groups = {"meets": ([], []), "refused": ([], []), "failed": []}
    for entry, kind in classify(entries, reference, bounds):
        if kind == "failed":
            if isinstance(entry.get("area_um2"), (int, float)):
                groups["failed"].append(entry["area_um2"])
            continue
        groups[kind][0].append(entry["area_um2"])
        groups[kind][1].append(S.worst(S.ratios(entry, reference), "dq_ratio"))

    figure_, axes = plt.subplots(figsize=(8, 4.5), dpi=120)
    if groups["meets"][0]:
        axes.scatter(*groups["meets"], color="tab:blue", label="meets every rule", zorder=3)
    if groups["refused"][0]:
        axes.scatter(*groups["refused"], facecolors="none", edgecolors="tab:blue", label="refused", zorder=3)
    if groups["failed"]:
        axes.scatter(groups["failed"], [0.97] * len(groups["failed"]), marker="x", color="tab:gray",
                     transform=axes.get_xaxis_transform(), label="failed before figures", zorder=3)
    marks = [(summary["start"], "s", "tab:orange", "start")]
    if summary["winner"]:
        marks.append((summary["winner"], "*", "tab:red", "winner"))
    for mark, symbol, colour, name in marks:
        entry = find(entries, mark["vector"], name)
        if entry["result"] == "pass":
            axes.scatter([entry["area_um2"]], [S.worst(S.ratios(entry, reference), "dq_ratio")], marker=symbol,
                         s=160, facecolors="none" if symbol == "s" else colour, edgecolors=colour, linewidths=1.5,
                         label=name, zorder=4)
    areas = [entry["area_um2"] for entry, _ in classify(entries, reference, bounds)
             if isinstance(entry.get("area_um2"), (int, float))]
    if areas:
        axes.set_xlim(min(areas) - 0.8, max(areas) + 0.8)
    axes.axhline(bounds.dq_ratio, color="tab:red", label=f"bound {bounds.dq_ratio:g}")
    axes.axhline(bounds.dq_ratio * AIM, color="tab:red", linestyle="--", label=f"aim {bounds.dq_ratio * AIM:.2f}")
    axes.set_xlabel("area (um2)")
    axes.set_ylabel("D-to-Q / tgff_1's, worse corner")
    axes.set_title(f"{cell}, judged candidates of the log")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    figure_.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(out)
    plt.close(figure_)


def reference_line(path: Path) -> dict:
    vector = space.read_vector(Cell(S.REFERENCE).folder / "sizes.toml")
    return S.reference_entry(log.read(path), vector)


def write(cell: str, log_path: Path, reference_path: Path, summary_path: Path, doc: Path, plot: Path,
          generator: str) -> None:
    summary = read_summary(summary_path)
    entries = log.read(log_path)
    reference = reference_line(reference_path)
    bounds = S.bounds(cell)
    relative = os.path.relpath(plot.resolve(), doc.resolve().parent)
    page = render(cell, summary, entries, reference, bounds, relative, generator,
                  [shown(log_path), shown(reference_path), shown(summary_path)])
    draw(cell, summary, entries, reference, bounds, plot)
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(page)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m hatch_sizer.loop.report")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--log", type=Path, help="default build/loop/CELL/candidates.jsonl")
    parser.add_argument("--reference", type=Path, help="default build/loop/tgff_1/candidates.jsonl")
    parser.add_argument("--summary", type=Path, help="default build/loop/CELL/search.json")
    parser.add_argument("--doc", type=Path, help="default doc/loop/CELL.rst")
    parser.add_argument("--plot", type=Path, help="default doc/loop/img/CELL_candidates.png")
    args = parser.parse_args(argv)
    folder = log.LOOP / args.cell
    doc = args.doc or log.ROOT / "doc" / "loop" / f"{args.cell}.rst"
    plot = args.plot or log.ROOT / "doc" / "loop" / "img" / f"{args.cell}_candidates.png"
    try:
        write(args.cell, args.log or folder / log.LOG, args.reference or log.LOOP / S.REFERENCE / log.LOG,
              args.summary or folder / SUMMARY, doc, plot,
              " ".join(["python3 -m hatch_sizer.loop.report", *argv]))
    except (ReportError, S.SelectError, log.LogError, space.SpaceError, OSError) as exc:
        print(f"loop report: FAIL: {exc}", file=sys.stderr)
        return 1
    print(f"loop report: wrote {doc} and {plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
