"""Trim code drift of the flash5 slice over temperature"""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from annulus.spice import RunFailed, bench, figures_of  # noqa: E402
from annulus.stats import sigma  # noqa: E402

IDEAL_MV = 375.0
FIGURES = ("threshold_mv", "trim_code")

# The search and the held code at the search temperature must land on the same threshold within this
AGREEMENT_MV = 0.2


def hold(code):
    """Edit of the decision deck that skips the trim search and holds the code."""
    def edit(lines):
        return [re.sub(r"\btrim_search=\S+", "trim_search=0", re.sub(r"\btrim_hold=\S+", f"trim_hold={code}", line))
                if line.startswith(".param overdrive_up") else line for line in lines]
    return edit


def decide(folder, netlist, corner, temp, seed, code=None):
    name = f"seed{seed}_{temp:g}C_" + ("search" if code is None else f"code{code}")
    result = bench(folder, name, "decision.sp", corner=corner, temp=temp, netlists=[netlist], mismatch=True,
                   seed=seed, edit=None if code is None else hold(code))
    return figures_of(result, FIGURES)


def sample(folder, netlist, corner, search_temp, temps, seed):
    """Residual of one mismatch sample: searched at each temperature, and held at the code of search_temp."""
    run = Path(folder) / f"seed{seed}"
    run.mkdir(parents=True, exist_ok=True)
    searched = {temp: decide(run, netlist, corner, temp, seed) for temp in sorted(set(temps) | {search_temp})}
    code = int(round(searched[search_temp]["trim_code"]))
    again = decide(run, netlist, corner, search_temp, seed, code)["threshold_mv"]
    if abs(again - searched[search_temp]["threshold_mv"]) > AGREEMENT_MV:
        raise ValueError(f"seed {seed}: code {code} held at {search_temp:g} C gives {again:.2f} mV, the search "
                         f"{searched[search_temp]['threshold_mv']:.2f} mV, so the held code is not the searched one")
    held = {temp: decide(run, netlist, corner, temp, seed, code)["threshold_mv"] for temp in temps}
    return {"seed": seed, "code": code,
            "searched_mv": {f"{temp:g}": searched[temp]["threshold_mv"] - IDEAL_MV for temp in searched},
            "held_mv": {f"{temp:g}": held[temp] - IDEAL_MV for temp in temps}}


def summary(samples, temps):
    """Sigma of the residual at each temperature, searched there and held from the search temperature."""
    table = {}
    for temp in temps:
        key = f"{temp:g}"
        table[key] = {"searched_sigma_mv": sigma([each["searched_mv"][key] for each in samples]),
                      "held_sigma_mv": sigma([each["held_mv"][key] for each in samples])}
    return table


def worst(table):
    """Temperature whose held code leaves the largest sigma."""
    if not table:
        raise ValueError("no temperature to compare")
    return max(table, key=lambda key: table[key]["held_sigma_mv"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim code found at one temperature and held at others")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/flash5_slice.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--search-temp", type=float, default=27)
    parser.add_argument("--temps", default="-40,125")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=Path("build/study/code_drift"))
    parser.add_argument("--report", type=Path, default=Path("build/study/code_drift.json"))
    args = parser.parse_args(argv)
    if not args.netlist.exists():
        print(f"code_drift: error: no netlist {args.netlist}", file=sys.stderr)
        return 2
    try:
        temps = [float(text) for text in args.temps.split(",")]
    except ValueError:
        print(f"code_drift: error: temperatures {args.temps!r} are not numbers", file=sys.stderr)
        return 2

    print(f"code_drift: {args.samples} samples at {args.corner}, code searched at {args.search_temp:g} C, "
          f"held at {args.temps} C")
    seeds = range(1, args.samples + 1)
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(sample, args.folder, args.netlist.resolve(), args.corner, args.search_temp,
                                   temps, seed) for seed in seeds]
            samples = []
            for future in futures:
                samples.append(future.result())
                each = samples[-1]
                print(f"code_drift: seed {each['seed']} code {each['code']}, held "
                      + ", ".join(f"{key} C {value:+.2f} mV" for key, value in each["held_mv"].items()))
        table = summary(samples, temps)
    except (RunFailed, ValueError) as error:
        print(f"code_drift: error: {error}", file=sys.stderr)
        return 1

    for key, row in table.items():
        print(f"code_drift: {key} C residual sigma {row['held_sigma_mv']:.2f} mV with the held code, "
              f"{row['searched_sigma_mv']:.2f} mV searched there")
    report = {"corner": args.corner, "search_temp": args.search_temp, "samples": samples, "sigma": table,
              "worst_temp": worst(table)}
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(json.dumps(report, indent=2) + "\n")
    print(f"code_drift: worst at {report['worst_temp']} C, report in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
