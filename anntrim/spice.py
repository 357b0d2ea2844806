"""ngspice in pipe mode, and the reading of its printed figures."""

import os
import re
import subprocess

SENTINEL = "@@anntrim-end@@"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# ngspice keeps going after these, so they are caught from the text
FAILURES = ("error", "timestep too small", "simulation(s) aborted", "singular matrix",
            "no such vector", "measure interrupted", "failed", "cannot compute",
            # d_cosim: a co-simulator that did not start gives no events, and no error
            "can not be reused", "mismatched xspice")
# an operating-point method that failed, and the lines that tell that a later one succeeded
RECOVERABLE = ("singular matrix", "gmin stepping failed", "source stepping failed")
RECOVERED = ("stepping completed", "transient op finished successfully")
# ngspice asks this on a netlist it could not expand, and then waits for ever
PROMPT = "y/n ?"


class SimulationError(Exception):
    """ngspice stopped, reported a failure, or printed no usable figure."""


def figures(text):
    """Every `name = number` line of text, as a dict of lists in order of printing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def figure(text, name):
    """The one value printed under name; a missing, repeated or garbled one fails."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            if not NUMBER.match(match.group(2)):
                raise SimulationError(f"{name} is not a number: {line.strip()!r}")
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise SimulationError(f"{name} printed {len(values)} times, expected once")
    return values[0]


def failure(text):
    """The first line of text that reports a failure, or None.

    A singular matrix at the first Newton step of an operating point, and a failed gmin or
    source stepping, are recovered by the next method that ngspice tries (gmin stepping,
    source stepping, then a transient to the operating point); they count only when no
    completed method follows them.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "compatibility" not in lowered:
            if any(step in lowered for step in RECOVERABLE) and _recovered(lines[index + 1:]):
                continue
            return line.strip()
    return None


def _recovered(lines):
    """Whether a later method completes the same analysis (before the next one starts)."""
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("doing analysis"):
            return False
        if any(done in lowered for done in RECOVERED):
            return True
    return False


def batch(deck, cwd, timeout=120):
    """What `ngspice -b deck` prints, stdout and stderr, run in cwd; for short decks."""
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True,
                            text=True, timeout=timeout)
    return result.stdout + result.stderr


class Session:
    """One ngspice process that keeps its circuit, and with it its mismatch draw."""

    def __init__(self, deck, cwd=None, program="ngspice"):
        self.log = []
        self.process = subprocess.Popen(
            [program, "-p", str(deck)], cwd=cwd, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.run("set num_threads=1")

    def run(self, *commands):
        """Send commands and return what ngspice printed for them."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with {self.process.returncode}")
        script = "\n".join(commands) + f"\necho {SENTINEL}\n"
        try:
            self.process.stdin.write(script)
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            raise SimulationError("ngspice closed its input") from exc
        lines = []
        pending = ""
        while True:
            chunk = os.read(self.process.stdout.fileno(), 65536).decode(errors="replace")
            if not chunk:
                self.log.extend(lines + [pending])
                self.process.kill()
                raise SimulationError("ngspice ended before answering: "
                                      + (failure("".join(lines) + pending) or "no message"))
            pending += chunk
            if PROMPT in pending:
                self.log.extend(lines + [pending])
                self.process.kill()
                raise SimulationError("ngspice stopped at a question: "
                                      + (failure("".join(lines) + pending) or pending.strip()))
            *complete, pending = pending.split("\n")
            finished = False
            for line in complete:
                if line.strip() == SENTINEL:
                    finished = True
                    break
                lines.append(line + "\n")
            if finished:
                break
        text = "".join(lines)
        self.log.append(text)
        problem = failure(text)
        if problem:
            raise SimulationError(problem)
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
