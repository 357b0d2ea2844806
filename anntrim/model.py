import csv
from dataclasses import dataclass, fields
import math
import os
import pathlib
import random
import subprocess
import sys

from anntrim import benches, spice, trim

SOURCE = benches.ROOT / "model/anntrim.va"
CODES = list(range(-trim.MAX_CODE, trim.MAX_CODE + 1))
SOURCE_V = 1.5                 # follower input, as in the offset fixture
TRIM_LIMIT_MV = 0.3
SEEDS = 1000
DRAW_SEED = 1
DRIFT_SWEEP = (-40, 85, 5)     # first, last and step in C

# BLOCK FIXTURE SETTINGS
TEST_CURRENT_A = 10e-6         # through the lone ladder unit, about the load current
INPUT_STEP_V = 1e-3            # differential step about balance, split +/- half
INJECTED_A = 10e-9             # into stage 2's output, for its transconductance

# MISMATCH FIGURES OF THE KIT
AVT_PMOS_V_UM = 4.5e-3
AVT_NMOS_V_UM = 7e-3
AR_RPPD_UM = 0.015

# AREAS IN UM2, FROM THE CELLS
PAIR_AREA = 4 * 160 * 0.8          # input pair, a side
BASE_AREA = 8 * 1.5 * 36.4         # fixed part of a load
UNIT_AREA = 1.5 * 1.48             # ladder unit
STAGE2_PAIR_AREA = 16 * 2
STAGE2_TAIL_AREAS = (16 * 2, 0.5 * 48)      # PMOS, its rppd
STAGE2_MIRROR_AREAS = (12 * 4, 1 * 36)      # NMOS, its rppd

# STAGE-2 OPERATING POINT
# From the stage-2 note: each path runs 4 uA, with 0.4 V of rppd under a tail and 0.15 V
# under a mirror device. A source's current error is taken as its threshold error over that
# drop alone, which leaves out the device's own I/gm and so errs high.
STAGE2_PATH_A = 4e-6
STAGE2_TAIL_DROP_V = 0.4
STAGE2_MIRROR_DROP_V = 0.15


# NGSPICE ASCII RAW FILES
def read_raw(path):
    """Every vector of a real ngspice ASCII raw file, by name; anything else fails."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as exc:
        raise spice.SimulationError(f"cannot read {path}: {exc}") from exc
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise spice.SimulationError(f"{path} has no values")
    lines = head.splitlines()
    keys = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(keys["No. Variables"])
        points = int(keys["No. Points"])
        names_at = lines.index("Variables:")
    except (KeyError, ValueError) as exc:
        raise spice.SimulationError(f"{path} has a garbled header") from exc
    if keys.get("Flags", "").strip() != "real":
        raise spice.SimulationError(f"{path} is not a real-valued raw file")
    names = [line.split()[1] for line in lines[names_at + 1:]]
    if len(names) != count or count == 0 or points == 0:
        raise spice.SimulationError(f"{path} lists {len(names)} of {count} variables")

    words = body.split()
    if len(words) != points * (count + 1):
        raise spice.SimulationError(f"{path} holds {len(words)} values, expected "
                                    f"{points * (count + 1)}")
    vectors = {name: [] for name in names}
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise spice.SimulationError(f"{path} point {point} is numbered {row[0]!r}")
        for name, word in zip(names, row[1:]):
            try:
                value = float(word)
            except ValueError as exc:
                raise spice.SimulationError(f"{path}: {name} is {word!r}") from exc
            if not math.isfinite(value):
                raise spice.SimulationError(f"{path}: {name} is {word!r}")
            vectors[name].append(value)
    return vectors


def vector(vectors, name):
    if name not in vectors:
        raise spice.SimulationError(f"no vector {name} in the raw file")
    return vectors[name]


# EXTRACTION
def balance(low, high, step):
    """First-stage gain and balancing input from v(outn) - v(outp) at -step/2 and +step/2."""
    gain = (low - high) / step
    if gain <= 0:
        raise spice.SimulationError(f"first stage does not invert: {low} then {high}")
    return gain, -step / 2 + low / gain


def pair_iogm(low, high, step):
    """I/gm of one pair device, from the currents into the forced outputs and vss.

    low and high are (into outp source, into outn source, out of vss) at -step/2 and
    +step/2. The loads take the same current in both, so the difference between the two
    sources carries gm times the step, and all three add up to the tail.
    """
    gm = ((high[0] - high[1]) - (low[0] - low[1])) / step
    tail = (sum(low) + sum(high)) / 2
    if gm <= 0 or tail <= 0:
        raise spice.SimulationError(f"pair gm {gm} A/V and tail {tail} A are not positive")
    return tail / 2 / gm


def ladder(off, on, unit):
    """Rb, (Rb right - Rb left)/Rb and the residual fraction from the loads of both sides.

    off and on are (left, right) with every switch open and every switch closed.
    """
    bases = [resistance - 63 * unit for resistance in off]
    residuals = [1 - (open_ - closed) / (63 * unit) for open_, closed in zip(off, on)]
    rb = sum(bases) / 2
    if rb <= 0 or not all(0 <= residual < 1 for residual in residuals):
        raise spice.SimulationError(f"ladder reads Rb {bases} and residuals {residuals}")
    return rb, (bases[1] - bases[0]) / rb, sum(residuals) / 2


def segment_residual(off, shorted, unit, bit):
    """Fraction of segment bit that its closed switch keeps, as the mean of both sides."""
    fractions = [1 - (open_ - closed) / (unit * 2 ** bit) for open_, closed in zip(off, shorted)]
    if not all(0 <= fraction < 1 for fraction in fractions):
        raise spice.SimulationError(f"segment {bit} keeps {fractions} of its value")
    return sum(fractions) / 2


@dataclass
class Parameters:
    iogm: float
    tref: float
    rb: float
    ru: float
    rho: float
    a1: float
    a0: float
    fp: float
    dvt: float
    db: float
    vos2: float

    def card(self, name, **mismatch):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(mismatch)
        return f".model {name} anntrim " + " ".join(f"{key}={value:.10g}"
                                                      for key, value in values.items())


def blocks_deck(header, netlist):
    gates = "\n".join(f"vg{side}{bit} g{side}{bit} 0 0\nrg{side}{bit} g{side}{bit} s{side}{bit} 1k"
                      for side in "lr" for bit in range(6))
    return f"""anntrim model block fixtures
{benches.includes(header, netlist)}
{benches.SOLVER}
vavdd avdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}

* BIAS
* The bias block feeds every stage, enabled as the level shifters drive it.
ven en_src 0 {{vdd}}
ren en_src en 1k
venn en_n_src 0 0
renn en_n_src en_n 1k
xbias avdd dvdd 0 en en_n ib_in ib_s2 ib_out ready_bias bias

* INPUT STAGE
* The outputs are free while the forcing resistors are open (1e12), and held at a level
* when they are closed.
vcm cm 0 {SOURCE_V}
vdif dif 0 0
einp ip cm dif 0 0.5
einn in cm dif 0 -0.5
rinp ip inp 1k
rinn in inn 1k
{gates}
vcore core 0 0
xin avdd core inp inn outp outn ib_in sl5 sl4 sl3 sl2 sl1 sl0 sr5 sr4 sr3 sr2 sr1 sr0 input_stage
rfp outp fp 1e12
vfp fp 0 0
rfn outn fn 1e12
vfn fn 0 0

* LADDER UNIT
iunit 0 unit {TEST_CURRENT_A}
xunit unit 0 0 rppd w=1.5u l=1.48u

* STAGE 2 AND OUTPUT STAGE
* The servo sets out at mid-supply for the operating point and is open at every
* frequency of the AC run.
vcm2 cm2 0 0.6
vac acn 0 dc 0 ac 1
ep1 p1 cm2 srv 0 0.5
ep2 s2p p1 acn 0 0.5
en1 n1 cm2 srv 0 -0.5
en2 s2n n1 acn 0 -0.5
esv sv1 0 out mid 1000
rsv sv1 srv 1
csv srv 0 1e12
xs2 avdd 0 s2p s2n g3 out ib_s2 stage2
iinj 0 g3 0
vcl cl_src 0 0
rcl cl_src clamp 1k
vcln cln_src 0 {{vdd}}
rcln cln_src clamp_n 1k
veno eno_src 0 0
reno eno_src en_out_n 1k
xout avdd 0 g3 out ib_out clamp clamp_n en_out_n output_stage
rload out mid 20k
cload out mid 10p
vmid mid 0 {{vdd/2}}
.end
"""


class Fixture:
    """The block fixtures in one ngspice, read by op and AC."""

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply

    def shorted(self, left, right):
        self.session.run(*(f"alter vg{side}{bit} dc={self.supply * ((units >> bit) & 1)}"
                           for side, units in (("l", left), ("r", right)) for bit in range(6)))

    def read(self, analysis, **expressions):
        commands = [analysis]
        for name, expression in expressions.items():
            commands += [f"let read_{name} = {expression}", f"print read_{name}"]
        text = self.session.run(*commands)
        return {name: spice.figure(text, f"read_{name}") for name in expressions}


def extract(fixture, temp_c):
    """The model's parameters at the corner, from the block fixtures."""
    run = fixture.session.run

    # INPUT STAGE AT CODE 0, OUTPUTS FREE
    fixture.shorted(32, 32)
    level = fixture.read("op", outp="v(outp)", outn="v(outn)", unit="v(unit)")
    output_level = (level["outp"] + level["outn"]) / 2
    unit = level["unit"] / TEST_CURRENT_A
    sides = []
    for sign in (-1, 1):
        run(f"alter vdif dc={sign * INPUT_STEP_V / 2}")
        sides.append(fixture.read("op", split="v(outn) - v(outp)")["split"])
    a1, input_balance = balance(*sides, INPUT_STEP_V)

    # PAIR, OUTPUTS HELD AT THEIR LEVEL
    run(f"alter vfp dc={output_level}", f"alter vfn dc={output_level}",
        "alter rfp = 1m", "alter rfn = 1m")
    currents = []
    for sign in (-1, 1):
        run(f"alter vdif dc={sign * INPUT_STEP_V / 2}")
        found = fixture.read("op", outp="i(vfp)", outn="i(vfn)", core="i(vcore)")
        currents.append((found["outp"], found["outn"], found["core"]))
    iogm = pair_iogm(*currents, INPUT_STEP_V)

    # LOADS, PAIR OFF
    run("alter vdif dc=0", f"alter vcm dc={fixture.supply}")
    loads = {}
    for name, units in [("off", 0), ("on", 63), ("mid", 32)] + [(bit, 1 << bit) for bit in range(6)]:
        fixture.shorted(units, units)
        found = fixture.read("op", left="-i(vfn)", right="-i(vfp)")
        loads[name] = (output_level / found["left"], output_level / found["right"])
    rb, db_nominal, rho = ladder(loads["off"], loads["on"], unit)
    residuals = [segment_residual(loads["off"], loads[bit], unit, bit) for bit in range(6)]
    # Threshold offset of the drawn pair: the balancing input less what the loads explain
    dvt_nominal = -input_balance - iogm * math.log(loads["mid"][1] / loads["mid"][0])

    # STAGE 2 AT MID-SUPPLY OUTPUT
    run(f"alter vcm2 dc={output_level}")
    vos2 = fixture.read("op", vos2="v(srv)")["vos2"]
    run(f"alter iinj dc={INJECTED_A}")
    transresistance = (fixture.read("op", shifted="v(srv)")["shifted"] - vos2) / -INJECTED_A
    run("alter iinj dc=0")
    a23 = fixture.read("ac lin 1 1m 1m", gain="mag(v(out))")["gain"]
    high = fixture.read("ac lin 1 10k 10k", gain="mag(v(out))")["gain"]
    if transresistance <= 0 or a23 <= high:
        raise spice.SimulationError(f"stage 2 reads {transresistance} ohm, gain {a23} then {high}")

    parameters = Parameters(iogm=iogm, tref=temp_c + 273.15, rb=rb, ru=unit, rho=rho, a1=a1,
                            a0=a1 * a23, fp=high * 10e3 / a23, dvt=dvt_nominal, db=db_nominal,
                            vos2=vos2)
    return parameters, {"r0_ohm": sum(loads["mid"]) / 2, "residuals": residuals,
                        "stage2_transresistance_ohm": transresistance}


# MISMATCH
def sigmas(transresistance):
    """Standard deviations of the model's mismatch terms, from the kit's figures."""

    def relative(avt, areas, drop):
        return math.hypot(avt / math.sqrt(areas[0]) / drop, AR_RPPD_UM / math.sqrt(areas[1]))

    paths = math.hypot(relative(AVT_PMOS_V_UM, STAGE2_TAIL_AREAS, STAGE2_TAIL_DROP_V),
                       relative(AVT_NMOS_V_UM, STAGE2_MIRROR_AREAS, STAGE2_MIRROR_DROP_V))
    return {
        "dvt": math.sqrt(2) * AVT_PMOS_V_UM / math.sqrt(PAIR_AREA),
        "db": math.sqrt(2) * AR_RPPD_UM / math.sqrt(BASE_AREA),
        "segment": [AR_RPPD_UM / math.sqrt(UNIT_AREA * 2 ** bit) for bit in range(6)],
        "vos2": math.hypot(math.sqrt(2) * AVT_PMOS_V_UM / math.sqrt(STAGE2_PAIR_AREA),
                           math.sqrt(2) * STAGE2_PATH_A * transresistance * paths),
    }


def draw(parameters, spread, count, seed=DRAW_SEED):
    """count sets of mismatch terms about the nominal ones, from one fixed seed."""
    generator = random.Random(seed)
    parts = []
    for _ in range(count):
        part = {"dvt": parameters.dvt + generator.gauss(0, spread["dvt"]),
                "db": parameters.db + generator.gauss(0, spread["db"]),
                "vos2": parameters.vos2 + generator.gauss(0, spread["vos2"])}
        for side in "lr":
            for bit in range(6):
                part[f"e{side}{bit}"] = generator.gauss(0, spread["segment"][bit])
        parts.append(part)
    return parts


# FIGURES
def box_drift(offsets_v, temperatures_c):
    """(largest - smallest offset) over the temperature span, in uV/C."""
    if len(offsets_v) != len(temperatures_c) or len(offsets_v) < 2:
        raise spice.SimulationError(f"{len(offsets_v)} offsets for {len(temperatures_c)} temperatures")
    span = max(temperatures_c) - min(temperatures_c)
    if span <= 0:
        raise spice.SimulationError("the temperature sweep has no span")
    return 1e6 * (max(offsets_v) - min(offsets_v)) / span


def worst(values):
    if not values:
        raise spice.SimulationError("no value to take the worst of")
    return max(values)


def yield_pct(residuals_mv, count):
    """Share of count parts trimmed within the limit; residuals of untrimmable parts are None."""
    if count == 0 or len(residuals_mv) != count:
        raise spice.SimulationError(f"{len(residuals_mv)} residuals for {count} parts")
    good = sum(1 for value in residuals_mv if value is not None and abs(value) <= TRIM_LIMIT_MV)
    return 100.0 * good / count


class SeedTester:
    """Trim fixture on one model part, whose offsets at every code are already simulated."""

    def __init__(self, offsets_mv):
        self.offsets_mv = offsets_mv
        self.code = 0

    def set_code(self, code):
        trim.pins(code)
        self.code = code

    def measure_offset_mv(self):
        return self.offsets_mv[self.code]


# DECKS
def compile_model(folder):
    target = folder / "anntrim.osdi"
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                              capture_output=True, text=True)
    except OSError as exc:
        raise spice.SimulationError(f"openvaf cannot run: {exc}") from exc
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise spice.SimulationError(f"openvaf failed on {SOURCE}: see openvaf.log")
    return target


def model_deck(header, osdi, cards, followers):
    lines = ["anntrim Verilog-A model as followers", f".include {header}", benches.SOLVER]
    lines += cards
    lines += ["vavdd avdd 0 {vdd}", f"vsrc src 0 {SOURCE_V}"]
    lines += [f"n{node} src {node} {node} avdd 0 {card} code={code}"
              for node, card, code in followers]
    lines += [".control", f"pre_osdi {osdi}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, *commands, keep=True):
    """Run one deck's commands, write its vectors as ASCII raw and read them back."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    raw = folder / f"{name}.raw"
    with spice.Session(deck, cwd=folder) as session:
        try:
            session.run(*commands, "set filetype=ascii", f"write {raw}")
        finally:
            (folder / f"{name}.log").write_text("".join(session.log))
    vectors = read_raw(raw)
    if not keep:
        raw.unlink()
    return vectors


def follower_offsets(vectors, nodes):
    source = vector(vectors, "v(src)")
    return {node: [out - src for out, src in zip(vector(vectors, f"v({node})"), source)]
            for node in nodes}


def transistor_offsets(folder, header, netlist):
    # Half-code points let each code settle before it is read, as in the trim bench.
    vectors = simulate(folder, "transistors", benches.follower_deck(header, netlist),
                       "save out src", f"dc vcode {CODES[0]} {CODES[-1]} 0.5")
    codes = vector(vectors, "v(v-sweep)")[::2]
    if [round(code, 6) for code in codes] != CODES:
        raise spice.SimulationError("the transistor sweep does not land on the codes")
    return [out - src for out, src in zip(vector(vectors, "v(out)")[::2],
                                          vector(vectors, "v(src)")[::2])]


# BENCH
def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; run this bench through signoff")


def run():
    folder, header, netlist = benches.environment()
    supply, temp_c = corner()
    osdi = compile_model(folder)

    # PARAMETERS FROM THE BLOCKS
    deck = folder / "blocks.sp"
    deck.write_text(blocks_deck(header, netlist))
    with spice.Session(deck, cwd=folder) as session:
        try:
            parameters, extra = extract(Fixture(session, supply), temp_c)
        finally:
            (folder / "blocks.log").write_text("".join(session.log))
    card = parameters.card("anntrim_typical")
    (folder / "parameters.spice").write_text(
        "* Generated by anntrim/model.py from the block fixtures in blocks.sp\n" + card + "\n")
    spread = sigmas(extra["stage2_transresistance_ohm"])
    print(f"iogm_mv = {1e3 * parameters.iogm:.5f}")
    print(f"ru_ohm = {parameters.ru:.4f}")
    print(f"rb_ohm = {parameters.rb:.2f}")
    print(f"r0_ohm = {extra['r0_ohm']:.2f}")
    print(f"ru_r0_pct = {100 * parameters.ru / extra['r0_ohm']:.5f}")
    print(f"rho_pct = {100 * parameters.rho:.4f}")
    for bit, residual in enumerate(extra["residuals"]):
        print(f"rho{bit}_pct = {100 * residual:.4f}")
    print(f"a1 = {parameters.a1:.4f}")
    print(f"a0_db = {20 * math.log10(parameters.a0):.2f}")
    print(f"pole_hz = {parameters.fp:.4f}")
    print(f"vos2_mv = {1e3 * parameters.vos2:.5f}")
    print(f"gm2_us = {1e6 / extra['stage2_transresistance_ohm']:.4f}")
    print(f"dvt_uv = {1e6 * parameters.dvt:.3f}")
    print(f"sigma_pair_mv = {1e3 * spread['dvt']:.4f}")
    print(f"sigma_stage2_mv = {1e3 * spread['vos2']:.4f}")

    # AGREEMENT AT EVERY CODE
    transistors = transistor_offsets(folder, header, netlist)
    nodes = [f"c{index}" for index in range(len(CODES))]
    vectors = simulate(folder, "codes", model_deck(
        header, osdi, [card], [(node, "anntrim_typical", code) for node, code in zip(nodes, CODES)]),
        "op")
    model = [values[0] for values in follower_offsets(vectors, nodes).values()]
    with open(folder / "codes.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["code", "transistor_uv", "model_uv"])
        for code, measured, predicted in zip(CODES, transistors, model):
            writer.writerow([code, f"{1e6 * measured:.3f}", f"{1e6 * predicted:.3f}"])
    for measured, predicted in zip(transistors, model):
        print(f"error_uv = {1e6 * (predicted - measured):.3f}")

    # TRIM YIELD OVER SEEDS
    parts = draw(parameters, spread, SEEDS)
    cards = [parameters.card(f"part{seed}", **part) for seed, part in enumerate(parts)]
    followers = [(f"s{seed}_{index}", f"part{seed}", code)
                 for seed in range(SEEDS) for index, code in enumerate(CODES)]
    # The raw files of the seeds run to megabytes, and seeds.csv keeps what they give.
    vectors = simulate(folder, "seeds", model_deck(header, osdi, cards, followers), "op",
                       keep=False)
    offsets = follower_offsets(vectors, [node for node, _, _ in followers])
    results = []
    for seed in range(SEEDS):
        readings = {code: 1e3 * offsets[f"s{seed}_{index}"][0] for index, code in enumerate(CODES)}
        try:
            results.append((readings[0], trim.trim(SeedTester(readings))))
        except trim.UntrimmableError:
            results.append((readings[0], None))
    trimmed = [result.residual_mv if result else None for _, result in results]
    print(f"yield_pct = {yield_pct(trimmed, SEEDS):.2f}")

    # DRIFT AFTER TRIM
    first, last, step = DRIFT_SWEEP
    followers = [(f"d{seed}", f"part{seed}", result.code)
                 for seed, (_, result) in enumerate(results) if result]
    vectors = simulate(folder, "drift", model_deck(header, osdi, cards, followers),
                       f"dc temp {first} {last} {step}", keep=False)
    temperatures = vector(vectors, "temp-sweep")
    drifts = {node: box_drift(values, temperatures)
              for node, values in follower_offsets(vectors, [node for node, _, _ in followers]).items()}
    print(f"drift_uv_per_c = {worst(list(drifts.values())):.4f}")

    with open(folder / "seeds.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["seed", "untrimmed_uv", "code", "trimmed_uv", "drift_uv_per_c"])
        for seed, (untrimmed, result) in enumerate(results):
            if result:
                writer.writerow([seed, f"{1e3 * untrimmed:.3f}", result.code,
                                 f"{1e3 * result.residual_mv:.3f}", f"{drifts[f'd{seed}']:.4f}"])
            else:
                writer.writerow([seed, f"{1e3 * untrimmed:.3f}", "", "", ""])


def main():
    try:
        run()
    except (spice.SimulationError, trim.TrimError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
