import argparse
import json
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
CASES = ("reset", "loop_latency", "zq_pass", "zq_rzq_open", "zq_no_valid", "zq_legs_short", "zq_rzq_high", "train_short",
         "train_long", "drift_up", "drift_down", "loop_m32_d3", "jitter_50mhz", "read_write_read")
FIGURES = ("failures", "cases", "zq_timeouts", "latency_words", "latency_change_words", "rollovers_up",
           "rollovers_down", "stall_words", "reset_unknowns")


class LogicBenchError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicBenchError(f"no SystemVerilog in {ROOT / 'rtl'}")
    return sources + [ROOT / "tb" / "bench_top.sv"]


def simulate(module, workdir, testcase=None, extra_env=None, toplevel="bench_top"):
    """Build the RTL under Icarus and run a cocotb test module in workdir; the logs stay there."""
    import cocotb.config
    import find_libpython

    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "cmds.f").write_text("+timescale+1ps/1ps\n")
    build = ["iverilog", "-g2012", "-o", str(workdir / "sim.vvp"), "-s", toplevel, "-f", str(workdir / "cmds.f")]
    with open(workdir / "build.log", "w") as log:
        done = subprocess.run(build + [str(source) for source in rtl_sources()], cwd=workdir, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise LogicBenchError(f"iverilog failed, see {workdir / 'build.log'}")

    results = workdir / "results.xml"
    results.unlink(missing_ok=True)
    env = dict(os.environ)
    env.update(extra_env or {})
    env.update({"MODULE": module, "TOPLEVEL": toplevel, "TOPLEVEL_LANG": "verilog", "RANDOM_SEED": "1",
                "COCOTB_RESULTS_FILE": str(results), "PYTHONHOME": sys.prefix,
                "LIBPYTHON_LOC": find_libpython.find_libpython(),
                "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT)] + sys.path)})
    env.pop("TESTCASE", None)
    if testcase:
        env["TESTCASE"] = testcase
    run = ["vvp", "-M", cocotb.config.libs_dir, "-m", cocotb.config.lib_name("vpi", "icarus"), str(workdir / "sim.vvp")]
    with open(workdir / "run.log", "w") as log:
        done = subprocess.run(run, cwd=workdir, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode or not results.exists():
        raise LogicBenchError(f"the simulation stopped early, see {workdir / 'run.log'}")


def collect(folder, names):
    """Case records by name; a missing or unreadable record is an error."""
    results = {}
    for name in names:
        path = pathlib.Path(folder) / f"{name}.json"
        if not path.exists():
            raise LogicBenchError(f"case {name} left no result (crashed or not run)")
        try:
            result = json.loads(path.read_text())
        except ValueError as error:
            raise LogicBenchError(f"case {name}: unreadable result: {error}") from None
        if result.get("case") != name or not isinstance(result.get("passed"), bool):
            raise LogicBenchError(f"case {name}: result lacks its name or verdict")
        results[name] = result
    return results


def figures(results):
    """The bench's figures from the case records."""
    def need(name, key):
        if key not in results[name]:
            raise LogicBenchError(f"case {name}: result lacks {key}")
        return results[name][key]

    links = [name for name in results if "latency" in results[name]]
    drifts = [name for name in results if name.startswith("drift")]
    if "reset" not in results or not links or not drifts:
        raise LogicBenchError("the reset, link and drift cases are all needed")
    zq = [name for name in results if results[name].get("zq")]

    # a case whose words never matched has no latency; it is a failure already
    latencies = [need(name, "latency") for name in links if need(name, "latency") is not None]
    if not latencies:
        raise LogicBenchError("no link case found its latency")
    return {
        "failures": sum(not result["passed"] for result in results.values()),
        "cases": len(results),
        "zq_timeouts": sum(1 for name in zq if need(name, "timeout") and results[name]["passed"]),
        "latency_words": max(latencies),
        "latency_change_words": max(need(name, "change") for name in links),
        "rollovers_up": sum(need(name, "rollovers_up") for name in drifts),
        "rollovers_down": sum(need(name, "rollovers_down") for name in drifts),
        "stall_words": sum(need(name, "stalls") for name in links),
        "reset_unknowns": need("reset", "unknowns"),
    }


def main():
    parser = argparse.ArgumentParser(description="logic bench: every case of the RTL against the model front end")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    args = parser.parse_args()

    names = args.case or list(CASES)
    workdir = pathlib.Path(args.workdir)
    results_folder = workdir / "cases"
    results_folder.mkdir(parents=True, exist_ok=True)
    for stale in results_folder.glob("*.json"):
        stale.unlink()
    try:
        simulate("logic_cases", workdir / "sim", testcase=",".join(names),
                 extra_env={"LOGIC_RESULTS": str(results_folder)})
        results = collect(results_folder, names)
        values = figures(results) if args.case is None else None
    except Exception as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, result in results.items():
        verdict = "pass" if result["passed"] else "MISS"
        detail = "; ".join(result["reasons"])
        print(f"# case {name}: {verdict}{' (' + detail + ')' if detail else ''}")
    if values is None:
        return 0
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
