"""Offset shares of the flash5 slice by device class"""

import argparse
import json
import math
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from annulus.spice import RunFailed, bench, figures_of  # noqa: E402
from annulus.stats import sigma  # noqa: E402

CLASSES = ("hbt", "res", "mos")


def root_sum_square(parts):
    return math.sqrt(sum(part * part for part in parts))


def sample(folder, netlist, corner, temp, classes, seeds):
    readings = []
    for seed in seeds:
        result = bench(folder, f"{'_'.join(classes)}_{seed}", "offset.sp", corner=corner, temp=temp,
                       netlists=[netlist], mismatch=classes, seed=seed)
        readings.append(figures_of(result, ["offset_raw_mv"])["offset_raw_mv"])
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description="untrimmed slice offset with one device class mismatched at a time")
    parser.add_argument("--netlist", type=Path, default=Path("build/netlist/flash5_slice.spice"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--report", type=Path, default=Path("build/study/shares.json"))
    args = parser.parse_args(argv)
    if not args.netlist.exists():
        print(f"shares: error: no netlist {args.netlist}", file=sys.stderr)
        return 2

    seeds = list(range(1, args.samples + 1))
    shares = {}
    with tempfile.TemporaryDirectory() as folder:
        try:
            for classes in [(name,) for name in CLASSES] + [CLASSES]:
                label = "all" if len(classes) > 1 else classes[0]
                print(f"shares: {label} mismatch, {args.samples} samples at {args.corner}, {args.temp:g} C")
                shares[label] = sigma(sample(folder, args.netlist.resolve(), args.corner, args.temp, classes, seeds))
                print(f"shares: {label} sigma {shares[label]:.2f} mV")
        except (RunFailed, ValueError) as error:
            print(f"shares: error: {error}", file=sys.stderr)
            return 1

    shares["root_sum_square"] = root_sum_square([shares[name] for name in CLASSES])
    report = {"corner": args.corner, "temp": args.temp, "samples": args.samples, "sigma_mv": shares}
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(json.dumps(report, indent=2) + "\n")
    print(f"shares: classes add to {shares['root_sum_square']:.2f} mV against {shares['all']:.2f} mV, "
          f"report in {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
