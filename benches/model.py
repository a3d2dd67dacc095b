"""Block runs and the real-number model"""

import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BOLTZMANN = 1.380649e-23

# Decision point: a bisection of the input about the DC trip point, one
# decision a cycle, the first step 5.12 mV and each next one half as large.
# The output latch's offset over the gain to the third stage (about 25 at
# ff_hot) moves the decision point by more than 2.5 mV in some seeds, so the
# bisection reaches 10.2 mV either way; its last step is 2.5 uV.
BISECTION_STEPS = 12
BISECTION_FIRST_MV = 5.12
BISECTION_CYCLE_NS = 150.0
CODE_CHANGE_NS = 300.0

# Delay: overdrives in mV about the decision point, each taken after one of
# the other sign. Below MEMORY_MV the previous decision can still tip the
# comparator, so either rail may win there.
OVERDRIVES_MV = [0.05, 0.2, 0.8, 3.0, 12.0, 50.0, 200.0, 400.0]
MEMORY_MV = 0.5
CYCLE_NS = 200.0
FIRST_CYCLE_NS = 300.0
GO_LOW_NS = 20.0
STROBE_NS = 2.0

# Tolerance on the noise of the kit's poly resistor against 4kTR
RESISTOR_NOISE_TOLERANCE = 0.2

PLACEHOLDER = re.compile(r"@(\w+)@")

# Signs of a failed ngspice run, an engine that Icarus could not open among them
NGSPICE_FAILED = re.compile(r"^Error|simulation\(s\) aborted|Simulation interrupted|Unable to open input file"
                            r"|mismatched XSPICE/co-simulator", re.M)

# Load by path because the standard library has a module named trace too
_spec = importlib.util.spec_from_file_location("pipsar_trace", ROOT / "benches" / "trace.py")
trace = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trace)


class ModelError(Exception):
    pass


def fill_deck(name, **values):
    """The deck benches/model/NAME.sp with every @placeholder@ filled in."""
    path = DECKS / f"{name}.sp"
    text = path.read_text()
    wanted = set(PLACEHOLDER.findall(text))
    if wanted != set(values):
        raise ModelError(f"{path} asks for {', '.join(sorted(wanted))}, not {', '.join(sorted(values))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


# Trim code as core port levels, code 64 unless told
def trim_ports(code):
    bits = [(code >> bit) & 1 for bit in range(7)]
    high = " ".join("high" if bit else "low" for bit in bits)
    complement = " ".join("low" if bit else "high" for bit in bits)
    return f"{high} {complement}"


def caps_deck(header, netlist, units):
    prints = "\n".join(f"print @c.xcdac.{name}.c1[capacitance]" for name in units)
    return fill_deck("caps", header=header, netlist=netlist, prints=prints)


def array_units(netlist):
    """Each cap_cmim of the two arrays in the cdac netlist, by name, with its group."""
    text = pathlib.Path(netlist).read_text()
    found = re.search(r"^\.subckt cdac .*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ModelError("the netlist holds no cdac")
    units = {}
    for line in found.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or words[3] != "cap_cmim":
            continue
        group = re.fullmatch(r"b([pn])(\d|d)", words[2])
        if words[1] in ("topp", "topn") and group:
            side, bit = group.groups()
            units[words[0].lower()] = (side, 10 if bit == "d" else int(bit))
    return units


def read_caps(log, units):
    """Group capacitances in fF of both halves, the dummy last."""
    values = {}
    for match in re.finditer(r"^@c\.xcdac\.(\S+)\.c1\[capacitance\] = (\S+)", log, re.M):
        values[match.group(1)] = float(match.group(2))
    groups = {side: [0.0] * 11 for side in "pn"}
    for name, (side, bit) in units.items():
        if name not in values:
            raise ModelError(f"the capacitance of {name} is missing")
        if not values[name] > 0:
            raise ModelError(f"the capacitance of {name} is {values[name]}")
        groups[side][bit] += values[name] * 1e15
    for side in "pn":
        if 0.0 in groups[side]:
            raise ModelError(f"a group of the {side} array holds no capacitor")
    return groups


def inner_net(netlist, path):
    """A net inside the core by its schematic path, as named in the netlist simulated."""
    text = pathlib.Path(netlist).read_text()
    flat = path.replace(".", "_")
    if re.search(rf"\s{re.escape(flat)}\s", text):
        return f"xcore.{flat}"
    return f"xcore.{path}"


def trip_deck(header, netlist):
    """The trimdac bench's DC walk of every code, with each trip point written out."""
    body = (ROOT / "benches" / "trimdac.sp").read_text().splitlines()[1:]
    text = "\n".join(body)
    for path in ("xcmp.thp", "xcmp.thn"):
        text = text.replace(f"xcore.{path}", inner_net(netlist, path))
    hooks = [("  let prev = trip\n", "  echo trip_of_code $&code $&trip\n  let prev = trip\n")]
    for old, new in hooks:
        if old not in text:
            raise ModelError(f"the trimdac deck has changed: '{old.strip()}' not found")
        text = text.replace(old, new, 1)
    return fill_deck("trip", header=header, netlist=netlist, trimdac_walk=text)


def read_trips(log):
    """Trip point of each trim code in mV, from ngspice's print of the vector."""
    trips = {}
    for index, value in re.findall(r"^trip_of_code (\S+) (\S+)\s*$", log, re.M):
        index = int(float(index))
        if index in trips or not 0 <= index < 128:
            raise ModelError(f"trip point of code {index} is out of place")
        trips[index] = float(value) * 1e3
    if len(trips) != 128:
        raise ModelError(f"{len(trips)} of 128 trip points read")
    missed = re.findall(r"^missed_codes\s*=\s*(\S+)", log, re.M)
    if not missed:
        raise ModelError("missed_codes is missing")
    if float(missed[0]) != 0:
        raise ModelError(f"{missed[0]} codes had their trip point outside the sweep window")
    return [trips[code] for code in range(128)]


def delay_cycles():
    """Rise and fall of go in each bisection cycle of the upper and the lower
    code, then in each overdrive cycle, and the time the code changes."""
    cycles = []
    start = FIRST_CYCLE_NS
    for index in range(BISECTION_STEPS):
        rise = start + index * BISECTION_CYCLE_NS
        cycles.append((rise, rise + BISECTION_CYCLE_NS - GO_LOW_NS))
    change = start + BISECTION_STEPS * BISECTION_CYCLE_NS
    start = change + CODE_CHANGE_NS
    for index in range(BISECTION_STEPS):
        rise = start + index * BISECTION_CYCLE_NS
        cycles.append((rise, rise + BISECTION_CYCLE_NS - GO_LOW_NS))
    start += BISECTION_STEPS * BISECTION_CYCLE_NS
    for index in range(len(OVERDRIVES_MV)):
        rise = start + index * CYCLE_NS
        cycles.append((rise, rise + CYCLE_NS - GO_LOW_NS))
    return cycles, change


def delay_stimulus(vdd, vdda, codes, trips_v):
    """PWL points of go, the strobe, the input step, the trip point and the
    trim ports, and the stop time in ns, for the code pair (upper, lower)."""
    cycles, change = delay_cycles()
    bisections = 2 * BISECTION_STEPS
    go = [(0, 0)]
    for rise, fall in cycles:
        go += [(rise - 0.1, 0), (rise, vdd), (fall, vdd), (fall + 0.1, 0)]
    strobe = [(0, 0)]
    for index, (rise, fall) in enumerate(cycles[:bisections]):
        height = BISECTION_FIRST_MV * 1e-3 / 2 ** (index % BISECTION_STEPS)
        start = fall - STROBE_NS - 5
        strobe += [(start, 0), (start + 0.01, height), (start + STROBE_NS, height), (start + STROBE_NS + 0.01, 0)]
    step = [(0, 0)]
    for index, (rise, fall) in enumerate(cycles[bisections:]):
        sign = 1 if index % 2 == 0 else -1
        moment = rise - GO_LOW_NS / 2
        step += [(moment, step[-1][1]), (moment + 0.1, sign * OVERDRIVES_MV[index] * 1e-3)]
    trip = [(0, trips_v[0]), (change, trips_v[0]), (change + 1, trips_v[1])]
    ports = []
    for bit in range(7):
        levels = [vdda if (code >> bit) & 1 else 0.0 for code in codes]
        for name, first, second in ((f"tr{bit}", *levels), (f"tr{bit}b", vdda - levels[0], vdda - levels[1])):
            ports.append(f"v{name} {name} 0 pwl(0 {first:g} {change:g}n {first:g} {change + 1:g}n {second:g})")
    stop = cycles[-1][1] + GO_LOW_NS
    text = lambda points: " ".join(f"{time:g}n {value:.6g}" for time, value in points)
    return text(go), text(strobe), text(step), text(trip), "\n".join(ports), stop


def read_delays(path, vdd):
    """Decision point less the DC trip point at the upper and the lower code in
    mV, the delay from go rising to the winning rail at each overdrive (lower
    code) and the longest time from go falling to both rails low, in ns."""
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 5:
        raise ModelError(f"{path} is not a trace of go, cmp_p, cmp_n and x")
    time, go, positive, negative, held = data[:, 0] * 1e9, data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    half = vdd / 2
    cycles, _ = delay_cycles()
    if time[-1] < cycles[-1][1]:
        raise ModelError(f"{path} ends at {time[-1]:.1f} ns, before the last cycle")

    # Bisections: one decision a cycle, and not all of one sign
    shifts = []
    for first in (0, BISECTION_STEPS):
        signs = []
        for rise, fall in cycles[first:first + BISECTION_STEPS]:
            at = np.searchsorted(time, fall - STROBE_NS - 6)
            high = positive[at] > half, negative[at] > half
            if high[0] == high[1]:
                raise ModelError(f"no single decision in the bisection cycle at {rise:.0f} ns")
            signs.append(high[0])
        if len(set(signs)) == 1:
            raise ModelError("every bisection decision took one rail, so the decision point lies outside the bisection range")
        done = cycles[first + BISECTION_STEPS - 1][1] + 1
        shifts.append(float(np.interp(done, time, held)) * 1e3)
    # Delay at each overdrive about the decision point
    delays, clears = [], []
    for index, (rise, fall) in enumerate(cycles[2 * BISECTION_STEPS:]):
        overdrive = OVERDRIVES_MV[index]
        window = (time > rise) & (time < fall)
        rail = positive if index % 2 == 0 else negative
        other = negative if index % 2 == 0 else positive
        if overdrive < MEMORY_MV and crossing_time(time[window], rail[window], half) is None:
            rail, other = other, rail
        crossing = crossing_time(time[window], rail[window], half)
        if crossing is None:
            raise ModelError(f"no decision at {overdrive} mV")
        if crossing_time(time[window], other[window], half) is not None:
            raise ModelError(f"wrong or double decision at {overdrive} mV")
        delays.append(crossing - rise)
        after = (time > fall) & (time < fall + GO_LOW_NS)
        low = crossing_time(time[after], -rail[after], -half)
        if low is None:
            raise ModelError(f"the rail did not clear after go fell at {overdrive} mV")
        clears.append(low - fall)
    return shifts, delays, max(clears)


def crossing_time(time, value, level):
    above = value > level
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(rises):
        return None
    index = rises[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_noise(log, temp_c):
    """Input-referred rms noise in mV, the gain, the poly resistor's noise against 4kTR, and the input capacitances in fF."""
    def values(name, count=1):
        found = [float(text) for text in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)]
        if len(found) != count:
            raise ModelError(f"{name} is printed {len(found)} times in the noise run, not {count}")
        for number in found:
            if not math.isfinite(number):
                raise ModelError(f"{name} is {number}")
        return found

    # The core's output density comes first, the poly resistor's second
    output_density, resistor_density = values("onoise_spectrum[0]", 2)
    input_density, = values("inoise_spectrum[0]")
    total, = values("onoise_total")
    if output_density <= 0 or input_density <= 0 or total <= 0:
        raise ModelError("the noise run gave no noise")
    gain = output_density / input_density
    noise_mv = total / gain * 1e3
    feed, = values("v(rn)")
    resistance = feed / (1 - feed) * 1e6
    parallel = resistance * 1e6 / (resistance + 1e6)
    expected = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * parallel)
    ratio = resistor_density / expected
    inputs = {side: values(f"input_{side}")[0] * 1e15 for side in "pn"}
    return noise_mv, gain, ratio, resistance, inputs


def read_search(path, vdd):
    """Trim code at the end of the search, the time it ended in us, the votes
    taken from en rising to cal_done rising, and how many had both rails high."""
    half = vdd / 2
    try:
        data = trace.Trace(path)
        done = np.nonzero(data["cal_done"] > half)[0]
        if not len(done):
            raise ModelError("the search did not end within the run")
        end = data.time[done[0]]
        levels = np.array([data[f"t{bit}"][done[0]] for bit in range(7)])
        enables = data.edges("en", half)
        if not len(enables) or enables[0] >= end:
            raise ModelError("en does not rise before cal_done")
        votes, two_rail = data.search_votes(enables[0], end, half)
    except trace.TraceError as error:
        raise ModelError(str(error)) from None

    # Read the code and check the votes
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise ModelError(f"a trim bit sits between the rails when cal_done rises ({levels})")
    if not votes:
        raise ModelError("the comparator gave no vote between en rising and cal_done rising")
    code = sum(1 << bit for bit, level in enumerate(levels) if level > half)
    return code, end * 1e6, votes, two_rail


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {name}", flush=True)
    before = os.times()
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=folder)
    print(f"model: {name} took {child_cpu(before):.1f} s of CPU", flush=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or NGSPICE_FAILED.search(log):
        raise ModelError(f"ngspice failed in {name} (exit {run.returncode}), see {folder / (name + '.log')}")
    return log


def child_cpu(before):
    """CPU seconds of the child processes that ended since before."""
    now = os.times()
    return now.children_user + now.children_system - before.children_user - before.children_system


def engine_include(folder):
    """The converter's engine subcircuit, run from an Icarus build of the project's RTL."""
    stdcells = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    build = folder / "sar_engine.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-s", "sar_engine", "-o", str(build), str(ROOT / "rtl" / "sar_engine.sv"),
                          "-l", f"{stdcells}/sg13g2_stdcell.v", "-l", f"{stdcells}/sg13g2_udp.v"],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise ModelError(f"the engine does not build: {run.stderr.strip()}")
    text = (ROOT / "benches" / "engine.inc").read_text()
    if "$ROOT/build/engine/sar_engine.vvp" not in text:
        raise ModelError("benches/engine.inc no longer names the engine build")
    # Name the build relative to the run folder, because ngspice lowers the case
    # of sim_args, so Icarus cannot open a path that holds capitals.
    include = folder / "engine.inc"
    include.write_text(text.replace("$ROOT/build/engine/sar_engine.vvp", build.name))
    return include


def write_params(path, trips, noise_mv, delays, clear_ns, groups, tops, seed):
    lines = ["# model parameters from the block runs of this folder",
             "trip_mv " + " ".join(f"{trip:.5f}" for trip in trips),
             f"noise_mv {noise_mv:.5f}",
             "delay_mv " + " ".join(f"{overdrive:g}" for overdrive in OVERDRIVES_MV),
             "delay_ns " + " ".join(f"{delay:.3f}" for delay in delays),
             f"clear_ns {clear_ns:.3f}",
             "cap_p_ff " + " ".join(f"{cap:.4f}" for cap in groups["p"]),
             "cap_n_ff " + " ".join(f"{cap:.4f}" for cap in groups["n"]),
             f"cap_top_ff {tops['p']:.3f} {tops['n']:.3f}",
             "vref_v 0.8",
             "vcm_v 0.4",
             f"seed {seed}"]
    path.write_text("\n".join(lines) + "\n")


def agreement(trips, model_code, transistor_code):
    """Difference of the residual offsets, each at its own search's code, in mV."""
    for code in (model_code, transistor_code):
        if not 0 <= code <= 127:
            raise ModelError(f"trim code {code} is out of range")
    model_residual = abs(trips[model_code])
    transistor_residual = abs(trips[transistor_code])
    return abs(model_residual - transistor_residual), model_residual, transistor_residual


def noise_deck(header, netlist, trip_v, code):
    return fill_deck("noise", header=header, netlist=netlist, trim=trim_ports(code), trip=f"{trip_v:.6g}",
                     thp=inner_net(netlist, "xcmp.thp"), thn=inner_net(netlist, "xcmp.thn"))


def delay_deck(header, netlist, trips_v, codes, vdd, vdda):
    go, strobe, step, trip, ports, stop = delay_stimulus(vdd, vdda, codes, trips_v)
    return fill_deck("delay", header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), trim=ports,
                     go=go, strobe=strobe, strobe_ns=f"{STROBE_NS:g}", step=step, trip=trip, stop=f"{stop:g}")


def search_deck(header, netlist, engine, vdd):
    return fill_deck("search", header=header, netlist=netlist, stdcells=os.path.expandvars(STDCELLS), engine=engine,
                     half=f"{vdd / 2:g}")


def load_model_tools():
    sys.path.insert(0, str(ROOT / "model"))
    import build
    import spectrum
    return build, spectrum


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdda = float(os.environ["SIGNOFF_VDDA"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: corner {corner}, seed {seed}, in {folder}", flush=True)
    build, spectrum = load_model_tools()

    try:
        # Measure the blocks
        trips = read_trips(run_ngspice(folder, "trip", trip_deck(header, netlist)))
        print(f"model: trip point {trips[0]:.3f} mV at code 0, {trips[64]:.3f} mV at 64, {trips[127]:.3f} mV at 127")
        units = array_units(netlist)
        groups = read_caps(run_ngspice(folder, "caps", caps_deck(header, netlist, units)), units)
        print(f"model: MSB groups {groups['p'][9]:.1f} and {groups['n'][9]:.1f} fF")
        noise_mv, gain, resistor_ratio, resistance, inputs = read_noise(
            run_ngspice(folder, "noise", noise_deck(header, netlist, trips[64] * 1e-3, 64)), temp)

        # The comparator's vinn sits on topp and its vinp on topn
        tops = {"p": inputs["n"], "n": inputs["p"]}
        print(f"model: comparator input capacitance {inputs['p']:.1f} fF (vinp) and {inputs['n']:.1f} fF (vinn)")
        print(f"model: noise {noise_mv:.4f} mV rms at the input (estimate from .noise), gain {gain:.1f} to the third stage")
        print(f"model: rppd of {resistance:.0f} ohm gives {resistor_ratio:.3f} times the noise of 4kTR")
        if abs(resistor_ratio - 1) > RESISTOR_NOISE_TOLERANCE:
            raise ModelError(f"the kit's poly resistor makes {resistor_ratio:.3f} times its thermal noise in .noise")

        # Search the trim code on the transistors
        run_ngspice(folder, "search", search_deck(header, netlist, engine_include(folder), vdd))
        transistor_code, search_us, votes, two_rail = read_search(folder / "search_trace.txt", vdd)
        print(f"model: the transistor search ends at {search_us:.3f} us with code {transistor_code}")
        print(f"model: {votes} search votes, {two_rail} with both rails high")

        # Bisect the decision points of the found code and the next one up
        # The search ends at the highest code that decides below zero, so these
        # two codes bracket zero, and their decision points settle the model's
        # last trim bit. Every other code takes the shift of the found code.
        pair = (transistor_code + 1, transistor_code) if transistor_code < 127 else (127, 126)
        run_ngspice(folder, "delay", delay_deck(header, netlist, [trips[code] * 1e-3 for code in pair], pair, vdd, vdda))
        shifts, delays, clear_ns = read_delays(folder / "delay_trace.txt", vdd)
        print(f"model: the decisions trip {shifts[0]:+.4f} mV from the DC trip point at code {pair[0]} "
              f"and {shifts[1]:+.4f} mV at code {pair[1]}")
        print("model: delay " + ", ".join(f"{delay:.1f} ns at {overdrive:g} mV" for delay, overdrive in zip(delays, OVERDRIVES_MV)))

        # The output latch adds its own offset behind the third stage, so the
        # comparator decides at the DC trip point plus this shift.
        decisions = [trip + shifts[1] for trip in trips]
        decisions[pair[0]] = trips[pair[0]] + shifts[0]
        shift_mv = shifts[1]

        # Run the model's own search without noise, as the transistors run
        # ngspice's transient has no device noise, so the model's search is
        # compared with theirs on equal terms. The spectrum keeps the noise.
        before = os.times()
        executable = build.build(folder / "model_build", root=ROOT, jobs=1)
        quiet = folder / "model_params_quiet.txt"
        write_params(quiet, decisions, 0.0, delays, clear_ns, groups, tops, seed)
        record = spectrum.read_codes(build.run(executable, quiet, folder / "model_search_codes.txt", points=16, cycles=3,
                                               log=folder / "model_search.log"))
        model_code = record.trim

        # Convert the sine
        params = folder / "model_params.txt"
        write_params(params, decisions, noise_mv, delays, clear_ns, groups, tops, seed)
        record = spectrum.read_codes(build.run(executable, params, folder / "model_codes.txt", log=folder / "model_run.log"))
        sndr = spectrum.sndr_db(record.codes, record.cycles)
        print(f"model: the model's build and its two runs took {child_cpu(before):.1f} s of CPU", flush=True)
    except (ModelError, build.BuildError, spectrum.CodesError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    difference, model_residual, transistor_residual = agreement(decisions, model_code, transistor_code)
    print(f"model: model code {model_code} leaves {model_residual:.3f} mV, "
          f"transistor code {transistor_code} leaves {transistor_residual:.3f} mV")
    print(f"model: with its noise the model's search ends at code {record.trim}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"agreement_mv = {difference:.4f}")
    print(f"model_residual_mv = {model_residual:.4f}")
    print(f"transistor_residual_mv = {transistor_residual:.4f}")
    print(f"model_code = {model_code}")
    print(f"model_code_noisy = {record.trim}")
    print(f"transistor_code = {transistor_code}")
    print(f"two_rail_votes = {two_rail}")
    print(f"noise_mv = {noise_mv:.4f}")
    print(f"offset_mv = {decisions[64]:.4f}")
    print(f"latch_shift_mv = {shift_mv:.4f}")
    print(f"delay_ns = {float(np.interp(math.log(0.8), np.log(OVERDRIVES_MV), delays)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
