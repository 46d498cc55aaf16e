import json
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
CODES = 128


def steps(flip, below):
    return [below if code < flip else 1 - below for code in range(CODES)]


def main():
    tables = {"pd": steps(70, 1), "pu": {"69": steps(60, 0), "70": steps(61, 0), "71": steps(62, 0)}}
    (HERE / "tables.json").write_text(json.dumps(tables) + "\n")
    (HERE / "tables_short.json").write_text(json.dumps({"pd": tables["pd"][:127], "pu": tables["pu"]}) + "\n")
    (HERE / "tables_cut.json").write_text(json.dumps(tables)[:300] + "\n")
    (HERE / "tables_level.json").write_text(json.dumps({"pd": tables["pd"][:5] + [2] + tables["pd"][6:], "pu": {}}) + "\n")
    (HERE / "tables_key.json").write_text(json.dumps({"pd": tables["pd"], "pu": {"x70": steps(61, 0)}}) + "\n")
    (HERE / "tables_missing_pu.json").write_text(json.dumps({"pd": tables["pd"]}) + "\n")


if __name__ == "__main__":
    main()
