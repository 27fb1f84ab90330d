"""Runs the trim search's testbenches in Icarus Verilog and adds up their failures."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
BENCHES = ROOT / "benches" / "logic"

MODEL = ROOT / "model" / "botspark_model.sv"

# td environments of trim_search_tb: module, sources and the files it reads when --params is not given
ENVIRONMENTS = {
    "table": ("td_table_env", [BENCHES / "td_table_env.sv"], "tests/cases/trim/*.txt"),
    "model": ("model_env", [MODEL, BENCHES / "model_env.sv"], "tests/cases/model/*.params"),
}

SHOWN_FAILURES = 10


class BenchError(Exception):
    pass


def counts(text, names):
    """The closing 'NAME = N' line of each name in a bench's output."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.strip().partition(" = ")
        if not equals or name not in names:
            continue
        if name in found:
            raise BenchError(f"two '{name} = N' lines")
        if not value.isdigit():
            raise BenchError(f"unreadable line '{line.strip()}'")
        found[name] = int(value)
    for name in names:
        if name not in found:
            raise BenchError(f"no '{name} = N' line")
    return found


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} (log: {log})")
    return result.stdout


def compile_bench(name, sources, folder, defines=()):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", image, *sources]
    run(command, folder / f"{name}.compile.log")
    return image


def bench_run(image, log, names, plusargs=()):
    text = run(["vvp", "-n", image, *plusargs], log)
    found = counts(text, names)
    failed = [line for line in text.splitlines() if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"  {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"  ... {len(failed) - SHOWN_FAILURES} more in {log}")
    return found


def compile_search(env, folder):
    module, sources, _ = ENVIRONMENTS[env]
    return compile_bench(f"trim_search_tb_{env}", [RTL, *sources, BENCHES / "trim_search_tb.sv"], folder,
                         defines=[f"TD_ENV={module}"])


def search_run(image, env, path, folder):
    """One run of trim_search_tb on one table or model parameter file."""
    log = folder / f"trim_search_tb_{env}_{path.stem}.log"
    return bench_run(image, log, ["failures", "targets", "misses", "residual_max_fs"],
                     [f"+env_file={path}", f"+params={path}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botspark.logic", description=__doc__)
    parser.add_argument("--env", choices=sorted(ENVIRONMENTS), action="append",
                        help="environment to run (default: all of them on their own files)")
    parser.add_argument("--params", nargs="+", type=Path, help="files for the environment (+env_file)")
    args = parser.parse_args(argv)
    envs = args.env or sorted(ENVIRONMENTS)
    if args.params and len(envs) != 1:
        parser.error("--params needs exactly one --env")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        reset_image = compile_bench("reset_tb", [RTL, BENCHES / "reset_tb.sv"], folder)
        found = bench_run(reset_image, folder / "reset_tb.log", ["failures"])
        print(f"reset_tb: {found['failures']} failures")
        failures = found["failures"]
        targets = 0

        for env in envs:
            module, _, default_files = ENVIRONMENTS[env]
            files = [path.resolve() for path in args.params] if args.params else sorted(ROOT.glob(default_files))
            if not files:
                raise BenchError(f"no files for the {env} environment ({default_files})")
            for path in files:
                if not path.is_file():
                    raise BenchError(f"{path} is missing")
            image = compile_search(env, folder)
            for path in files:
                found = search_run(image, env, path, folder)
                print(f"trim_search_tb with {module} on {path.name}: "
                      f"{found['failures']} failures in {found['targets']} targets")
                failures += found["failures"]
                targets += found["targets"]
    except (BenchError, OSError) as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"targets = {targets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
