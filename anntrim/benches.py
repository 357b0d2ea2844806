"""Command benches that run the production trim on simulated parts.

    python3 -m anntrim.benches offset   whole amplifier as a follower, DC, one mismatch sample
    python3 -m anntrim.benches chip     whole circuit with the sequencer, injected offsets

Both work in $SIGNOFF_DIR, include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and print their
figures as `name = number`. They exit non-zero when a simulation or the trim fails.
"""

import os
import pathlib
import sys

from anntrim import spice, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRIVE_NETS = ("bias_en bias_en_n clamp clamp_n "
              "lset5 lset4 lset3 lset2 lset1 lset0 lrst5 lrst4 lrst3 lrst2 lrst1 lrst0 "
              "rset5 rset4 rset3 rset2 rset1 rset0 rrst5 rrst4 rrst3 rrst2 rrst1 rrst0")
# KLU, because the default sparse solver spends most of each op or transient factoring
SOLVER = ".option klu"


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")


def includes(header, netlist, *extra):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {header}", f".include {netlist}", f".include {pdk}/{STDCELLS}",
             f".include {ROOT / 'cells/anntrim.spice'}"]
    lines += [f".include {ROOT / name}" for name in extra]
    return "\n".join(lines)


# OFFSET FIXTURE
def follower_deck(header, netlist):
    return f"""anntrim follower offset fixture
{includes(header, netlist, 'benches/drive.spice')}
{SOLVER}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vcode code 0 0
vsrc src 0 1.5
rsrc src inp 1k
xamp avdd dvdd 0 inp out out ready_n {DRIVE_NETS} anntrim_analog
cload out 0 10p
rload out mid 20k
vmid mid 0 {{vdd/2}}
xdrive dvdd 0 code {DRIVE_NETS} trim_drive
.end
"""


class FollowerTester:
    """Trim fixture on the analog part: code set at the level shifters, offset from an op."""

    def __init__(self, session):
        self.session = session

    def set_code(self, code):
        trim.pins(code)
        self.session.run(f"alter vcode dc={code}")

    def measure_offset_mv(self):
        text = self.session.run("op", "let offset_mv = 1000*(v(out)-v(src))",
                                'echo "offset_mv = $&offset_mv"')
        return spice.figure(text, "offset_mv")


# WHOLE-CIRCUIT FIXTURE
def cosim_sequencer(folder):
    """The RTL sequencer for d_cosim, with $ROOT made absolute for a deck we write."""
    text = (ROOT / "benches/sequencer_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    vvp = ROOT / "build/sequencer_pins.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing; run make rtl")
    path = folder / "sequencer_cosim.spice"
    path.write_text(text)
    return path


def chip_deck(header, netlist, sequencer, injected_mv):
    # Supplies are up from the start; en rises at 1.05 us, just after a clock edge, and the
    # offset is read over 12-14 us, after the 10 us wake-up of the specification.
    return f"""anntrim whole-circuit trim fixture
{includes(header, netlist)}
{SOLVER}
.include {sequencer}
.param neg=0 t4=0 t3=0 t2=0 t1=0 t0=0
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vclk clk_src 0 pulse(0 {{dvdd}} 0 5n 5n 495n 1u)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1.05u 0 1.06u {{dvdd}})
ren en_src en 1k
vsgn sgn_src 0 {{dvdd*neg}}
rsgn sgn_src trim_sign 1k
vt4 t4_src 0 {{dvdd*t4}}
rt4 t4_src trim4 1k
vt3 t3_src 0 {{dvdd*t3}}
rt3 t3_src trim3 1k
vt2 t2_src 0 {{dvdd*t2}}
rt2 t2_src trim2 1k
vt1 t1_src 0 {{dvdd*t1}}
rt1 t1_src trim1 1k
vt0 t0_src 0 {{dvdd*t0}}
rt0 t0_src trim0 1k
vsrc src 0 1.5
vinj inj src {injected_mv / 1000:.6f}
rsrc inj inp 1k
xchip avdd dvdd 0 inp out out en clk trim_sign trim4 trim3 trim2 trim1 trim0 anntrim
cload out 0 10p
rload out mid 20k
vmid mid 0 {{vdd/2}}
.end
"""


class ChipTester:
    """Trim fixture on the whole circuit: code on the pins, offset read after a wake-up.

    The RTL sequencer in d_cosim runs once a process, so each reading starts its own
    ngspice on a deck that carries the code; the seed in the header keeps the draw.
    """

    def __init__(self, folder, name, text, stop_us=14.0, window_us=2.0):
        self.folder = folder
        self.name = name
        self.text = text
        self.stop_us = stop_us
        self.window_us = window_us
        self.code = 0
        self.log = []

    def set_code(self, code):
        trim.pins(code)
        self.code = code

    def measure_offset_mv(self):
        sign, magnitude = trim.pins(self.code)
        params = " ".join(f"t{bit}={(magnitude >> bit) & 1}" for bit in range(5))
        deck = self.folder / f"{self.name}_{self.code:+d}.sp"
        deck.write_text(self.text.replace(".param neg=0 t4=0 t3=0 t2=0 t1=0 t0=0",
                                          f".param neg={sign} {params}"))
        start = self.stop_us - self.window_us
        with spice.Session(deck, cwd=self.folder) as session:
            try:
                text = session.run(
                    "save out src",
                    f"tran 100n {self.stop_us}u 0 200n",
                    f"meas tran vout avg v(out) from={start}u to={self.stop_us}u",
                    f"meas tran vsrc avg v(src) from={start}u to={self.stop_us}u",
                    "let offset_mv = 1000*(vout-vsrc)",
                    'echo "offset_mv = $&offset_mv"')
            finally:
                self.log.append(f"* code {self.code:+d}\n" + "".join(session.log))
        return spice.figure(text, "offset_mv")


def run_offset():
    folder, header, netlist = environment()
    deck = folder / "offset.sp"
    deck.write_text(follower_deck(header, netlist))
    with spice.Session(deck, cwd=folder) as session:
        try:
            result = trim.trim(FollowerTester(session))
        finally:
            (folder / "offset.log").write_text("".join(session.log))
    print(f"untrimmed_mv = {result.untrimmed_mv:.4f}")
    print(f"trimmed_mv = {result.residual_mv:.4f}")
    print(f"code = {result.code}")
    print(f"slope_mv = {result.slope_mv:.4f}")


def run_chip():
    folder, header, netlist = environment()
    sequencer = cosim_sequencer(folder)
    for injected in (6.0, -6.0):
        name = f"chip_{'pos' if injected > 0 else 'neg'}"
        tester = ChipTester(folder, name, chip_deck(header, netlist, sequencer, injected))
        try:
            result = trim.trim(tester)
        finally:
            (folder / f"{name}.log").write_text("".join(tester.log))
        print(f"injected_mv = {injected:.1f}")
        print(f"untrimmed_mv = {result.untrimmed_mv:.4f}")
        print(f"code = {result.code}")
        print(f"residual_mv = {result.residual_mv:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"offset": run_offset, "chip": run_chip}
    if len(argv) != 1 or argv[0] not in commands:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        commands[argv[0]]()
    except (spice.SimulationError, trim.TrimError) as exc:
        print(f"{argv[0]}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
