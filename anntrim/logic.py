import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches/logic"
RTL = ROOT / "rtl/sequencer.sv"

# Each bench runs in seconds, so a run that reaches this limit has hung.
TIMEOUT_S = 300
PRINTED = 10  # misses echoed from each bench's log

BENCHES = {
    "sequencer_tb": [LOGIC / "sequencer_tb.sv", LOGIC / "sequencer_model.sv", RTL],
    "reset_tb": [LOGIC / "reset_tb.sv", LOGIC / "sequencer_model.sv", RTL],
}
SUMMARIES = {
    "sequencer_tb": ("checks", "failures", "line_rises", "phases"),
    "reset_tb": ("trials", "checks", "failures", "unknown_outputs"),
}
USAGE = "usage: python3 -m anntrim.logic [FOLDER]   (the folder is $SIGNOFF_DIR when set)"


class LogicError(Exception):
    pass


def tail(text, lines=15):
    return "\n".join(text.strip().splitlines()[-lines:])


# SUMMARY
def read_summary(text, bench):
    names = SUMMARIES[bench]
    pattern = re.compile(rf"{bench}: " + " ".join(rf"{name} = (\d+)" for name in names))
    found = [line.strip() for line in text.splitlines() if line.startswith(f"{bench}:")]
    if len(found) != 1:
        raise LogicError(f"{bench}: {len(found)} summary lines, expected exactly one")
    match = pattern.fullmatch(found[0])
    if match is None:
        raise LogicError(f"{bench}: garbled summary {found[0]!r}")
    values = dict(zip(names, (int(group) for group in match.groups())))
    # A bench whose edge monitor or phase sweep never ran has not checked what it reports.
    for name in ("checks", "line_rises", "phases"):
        if name in values and values[name] == 0:
            raise LogicError(f"{bench}: the summary counts no {name.replace('_', ' ')}")
    return values


# COMPILE AND RUN
def execute(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        log.write_text(output)
        raise LogicError(f"{' '.join(map(str, command))} timed out after {timeout} s")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{' '.join(map(str, command))} exited {result.returncode}:\n{tail(text)}")
    return text


def compile_bench(sources, image, timeout=TIMEOUT_S):
    missing = [str(source) for source in sources if not pathlib.Path(source).is_file()]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources]
    return execute(command, image.with_suffix(".compile.log"), timeout)


def run_bench(image, timeout=TIMEOUT_S):
    return execute(["vvp", "-n", str(image)], image.with_suffix(".log"), timeout)


def run_all(folder, benches=None):
    benches = BENCHES if benches is None else benches
    results = {}
    for bench, sources in benches.items():
        image = folder / f"{bench}.vvp"
        compile_bench(sources, image)
        text = run_bench(image)
        results[bench] = read_summary(text, bench)
        misses = [line for line in text.splitlines() if line.startswith(("MISS", "UNKNOWN"))]
        for line in misses[:PRINTED]:
            print(line)
    return results


def report(results):
    sequencer = results["sequencer_tb"]
    reset = results["reset_tb"]
    print(f"sequencer_tb: {sequencer['checks']} checks, {sequencer['failures']} failed, "
          f"{sequencer['line_rises']} line rises timed, {sequencer['phases']} en phases")
    print(f"reset_tb: {reset['trials']} power-ups, {reset['checks']} checks, "
          f"{reset['failures']} failed, {reset['unknown_outputs']} unknown outputs")
    print(f"failures = {sequencer['failures'] + reset['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or any(arg.startswith("-") for arg in argv):
        print(USAGE, file=sys.stderr)
        return 2
    named = os.environ.get("SIGNOFF_DIR") or (argv[0] if argv else None)
    try:
        if named:
            folder = pathlib.Path(named)
            folder.mkdir(parents=True, exist_ok=True)
            results = run_all(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                results = run_all(pathlib.Path(folder))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
