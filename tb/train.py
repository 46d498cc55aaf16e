import argparse
import json
import pathlib
import sys

import logic  # first: it puts the project root on the path
import harness
from model.params import ParameterError, Slice


def main():
    parser = argparse.ArgumentParser(description="ZQ and phase training of the RTL on the model front end")
    parser.add_argument("--params", required=True, help="slice parameters JSON")
    parser.add_argument("--zq", required=True, help="ZQ comparator tables JSON")
    parser.add_argument("--out", required=True, help="codes JSON to write")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--workdir", required=True)
    args = parser.parse_args()

    workdir = pathlib.Path(args.workdir).resolve()
    out = pathlib.Path(args.out).resolve()
    log = workdir / "train.json"
    for stale in (out, log):
        stale.unlink(missing_ok=True)
    try:
        Slice.from_json(args.params)
        harness.ZqTables.from_json(args.zq)
    except (ParameterError, harness.BenchError) as error:
        print(f"train: {error}", file=sys.stderr)
        return 1
    try:
        logic.simulate("train_case", workdir / "sim", extra_env={
            "TRAIN_PARAMS": str(pathlib.Path(args.params).resolve()), "TRAIN_ZQ": str(pathlib.Path(args.zq).resolve()),
            "TRAIN_OUT": str(out), "TRAIN_LOG": str(log), "TRAIN_CHANNEL": args.channel})
    except Exception as error:
        print(f"train: simulation failed: {error}", file=sys.stderr)
        return 1
    if not log.exists():
        print(f"train: the training run crashed, see {workdir / 'sim' / 'run.log'}", file=sys.stderr)
        return 1
    record = json.loads(log.read_text())
    if record["failures"] or not out.exists():
        print("train: " + "; ".join(record["failures"] or ["no codes written"]), file=sys.stderr)
        return 1
    print(json.dumps(record["result"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
