#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import statistics
import sys

FIGURES = {"out": "out_offset_mv", "n2": "n2_offset_mv"}
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_range_pin_(?P<range>\d+)(?:\.0)?)?(?:_sample_(?P<sample>\d+))?$")
HEADLINE = re.compile(r"^\* run at (?P<process>\w+), (?P<vdd>[\d.]+) V, (?P<temp>-?[\d.]+) C(?P<extra>(, [\w ]+)*)\s*$")
SEED = re.compile(r"^\.option\s+seed=(\d+)\b", re.M | re.I)


class OffsetDataError(RuntimeError):
    pass


def figure(log, name, where):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, flags=re.M)
    if len(found) != 1:
        raise OffsetDataError(f"{where}: {name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise OffsetDataError(f"{where}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise OffsetDataError(f"{where}: {name} = {found[0]} is not finite")
    return value


def read_run(folder):
    """One run of the offset bench: its corner, range, sample, seed, conditions and offsets (mV).

    The process carries the resistor and capacitor corners that the deck's first line adds."""
    match = RUN_FOLDER.match(folder.name)
    if not match:
        raise OffsetDataError(f"{folder}: not a run folder of the offset bench")
    log_path, deck_path = folder / "run.log", folder / "run.sp"
    for path in (log_path, deck_path):
        if not path.is_file():
            raise OffsetDataError(f"{path} is missing")
    deck = deck_path.read_text(errors="replace")
    headline = HEADLINE.match(deck.splitlines()[0] if deck else "")
    if not headline:
        raise OffsetDataError(f"{deck_path}: the first line does not name process, supply and temperature")
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise OffsetDataError(f"{deck_path}: {len(seeds)} seed options, not one")
    log = log_path.read_text(errors="replace")
    run = {"corner": match["corner"], "range": int(match["range"] or 0),
           "sample": int(match["sample"]) if match["sample"] else None, "seed": int(seeds[0]),
           "process": headline["process"] + headline["extra"], "vdd": float(headline["vdd"]),
           "temp": float(headline["temp"])}
    for key, name in FIGURES.items():
        run[key] = figure(log, name, log_path)
    return run


def read_runs(root):
    """Every run under a signoff sim output folder of the offset bench."""
    bench = pathlib.Path(root) / "spec" / "offset"
    if not bench.is_dir():
        raise OffsetDataError(f"{bench} is missing")
    runs = [read_run(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
    if not runs:
        raise OffsetDataError(f"{bench} holds no run")
    return runs


def spread(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "3sigma": 3 * sigma, "min": min(values), "max": max(values)}


def summarize(runs, samples, corners, ranges):
    """Mean, sigma (about the mean), 3 sigma and extremes of the offsets at each corner and range.

    Every corner and range asked for must hold exactly the samples 1 to samples."""
    if samples < 2:
        raise OffsetDataError("a sigma needs at least two samples")
    table = {}
    for corner in corners:
        for range_pin in ranges:
            found = sorted((run for run in runs if run["corner"] == corner and run["range"] == range_pin
                            and run["sample"] is not None), key=lambda run: run["sample"])
            numbers = [run["sample"] for run in found]
            if numbers != list(range(1, samples + 1)):
                raise OffsetDataError(f"{corner}, range {range_pin}: samples {numbers}, not 1 to {samples}")
            row = {"runs": found, "count": len(found)}
            for key in FIGURES:
                row[key] = spread([run[key] for run in found])
            table[(corner, range_pin)] = row
    return table


def drifts(table):
    """Change of each sample's offsets from the coldest to the hottest corner of one process and supply.

    The two runs of a sample must share their seed, so that they are the same part."""
    result = {}
    ranges = sorted({range_pin for _, range_pin in table})
    for range_pin in ranges:
        families = {}
        for (corner, pin), row in table.items():
            if pin == range_pin:
                first = row["runs"][0]
                families.setdefault((first["process"], first["vdd"]), []).append((first["temp"], corner))
        for members in families.values():
            if len({temp for temp, _ in members}) < 2:
                continue
            (cold_temp, cold), (hot_temp, hot) = min(members), max(members)
            pairs = list(zip(table[(cold, range_pin)]["runs"], table[(hot, range_pin)]["runs"]))
            for low, high in pairs:
                if low["seed"] != high["seed"]:
                    raise OffsetDataError(f"sample {low['sample']} has seed {low['seed']} at {cold} and "
                                          f"{high['seed']} at {hot}")
            entry = {"cold": cold, "hot": hot, "span_c": hot_temp - cold_temp}
            for key in FIGURES:
                steps = [high[key] - low[key] for low, high in pairs]
                entry[key] = {"mean": statistics.fmean(steps), "sigma": statistics.stdev(steps),
                              "largest": max(steps, key=abs)}
            result[(cold, hot, range_pin)] = entry
    return result


def report(table, drift):
    lines = ["| Corner | Range | Samples | out mean (mV) | out sigma (mV) | out 3 sigma (mV) | out min to max (mV) "
             "| n2 mean (mV) | n2 sigma (mV) | n2 3 sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, range_pin), row in table.items():
        out, n2 = row["out"], row["n2"]
        lines.append(f"| {corner} | {range_pin} | {row['count']} | {out['mean']:.2f} | {out['sigma']:.2f} "
                     f"| {out['3sigma']:.2f} | {out['min']:.2f} to {out['max']:.2f} | {n2['mean']:.2f} "
                     f"| {n2['sigma']:.2f} | {n2['3sigma']:.2f} |")
    if drift:
        lines += ["", "| From | To | Range | Span (C) | out drift mean (mV) | out drift sigma (mV) "
                  "| out largest (mV) | n2 drift mean (mV) | n2 largest (mV) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for (cold, hot, range_pin), entry in drift.items():
            out, n2 = entry["out"], entry["n2"]
            lines.append(f"| {cold} | {hot} | {range_pin} | {entry['span_c']:.0f} | {out['mean']:+.2f} "
                         f"| {out['sigma']:.2f} | {out['largest']:+.2f} | {n2['mean']:+.2f} | {n2['largest']:+.2f} |")
    else:
        lines += ["", "No two corners share process and supply at different temperatures, so no drift is given."]
    return "\n".join(lines)


def names(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sigma and 3 sigma of out and n2 less vcm over the mismatch "
                                                 "samples of a signoff sim run of the offset bench")
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples each corner and range must hold")
    parser.add_argument("--corners", type=names, required=True, help="comma-separated corner names")
    parser.add_argument("--ranges", type=lambda text: [int(item) for item in names(text)], default=[0, 1],
                        help="levels of the range pin, comma-separated (default 0,1)")
    args = parser.parse_args(argv)
    try:
        table = summarize(read_runs(args.folder), args.samples, args.corners, args.ranges)
        print(report(table, drifts(table)))
    except OffsetDataError as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
