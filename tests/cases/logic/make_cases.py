import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import harness  # noqa: E402


def main():
    tables = harness.ZqTables.analytic()
    pu = {str(code): tables.pu[code] for code in range(58, 68)}
    (HERE / "zq_tables.json").write_text(json.dumps({"pd": tables.pd, "pu": pu}) + "\n")
    (HERE / "zq_short_table.json").write_text(json.dumps({"pd": tables.pd[:100], "pu": pu}) + "\n")
    (HERE / "zq_garbled.json").write_text(json.dumps({"pd": tables.pd, "pu": pu})[:200] + "\n")


if __name__ == "__main__":
    main()
