"""bias core loop gain"""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np


class LoopError(Exception):
    pass


# The loop is opened at the gate of the follower xm2, where the core's
# dominant pole sits on rb. vprobe and iprobe form Middlebrook's double
# injection there, so the loading of rb by the gate needs no correction.
BREAK_DEVICE = "xm2"
BREAK_NODE = "rb"

DECK = """* bias core loop gain
.include {header}
.include {netlist}
{subckt}

vsup vdda 0 {{vdda}}
vpd pd 0 0
xbias pd ok vbp vbc vcasn vdda 0 rb rbf bias_loop
vprobe rbf rb dc 0 ac 1
iprobe 0 rbf dc 0 ac 0

* core loads on the bias lines
xdcn vcasn 0 cap_cmim w=11.5u l=11.5u
xdbp vbp vdda cap_cmim w=8u l=8u
xdbc vbc vdda cap_cmim w=8u l=8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(rb) v(xbias.ra) @n.xbias.xn1.nsg13_hv_nmos[ids]
{injections}"""


FLAT_DECK = """* bias core loop gain, drawn core
.include {header}
.include {netlist}
{subckt}

vsup vdda 0 {{vdda}}
vpd pd 0 0
ven en 0 0
vin in 0 0.4
vhigh high 0 {{vdda}}
xcore in in outp outn en pd ok 0 0 0 0 0 0 high high high high high high high 0 vdda 0 rb rbf core_loop
vprobe rbf rb dc 0 ac 1
iprobe 0 rbf dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(rb) v(xcore.xbias_ra)
{injections}"""

# Both injections at the same frequencies
INJECTIONS = """ac dec 40 1 1e11
let forward = v(rbf)
let back = v(rb)
wrdata {voltage} forward back
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1 1e11
let into_return = i(vprobe)
wrdata {current} into_return
.endc
.end
"""


def subckt_lines(text, name):
    """Ports and body lines of a named subcircuit, or None."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        return None
    return match.group(1).split(), match.group(2).splitlines()


def cut_gates(lines, matches):
    """Move the gate of every device line that matches onto rbf; return how many."""
    cut = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if matches(fields):
            fields[2] = "rbf"
            lines[index] = " ".join(fields)
            cut += 1
    return cut


def core_subckt(text):
    """The drawn core's flat subcircuit, with the follower's gate cut from its rb net.

    The extracted netlist renames every device, so the follower is found by
    its nets: drain xbias_rc, gate xbias_rb, source xbias_ra.
    """
    found = subckt_lines(text, "core")
    if found is None:
        raise LoopError("the netlist has neither .subckt bias nor .subckt core")
    ports, lines = found

    # Cut the follower's gate
    wanted = ["xbias_rc", "xbias_rb", "xbias_ra"]
    cut = cut_gates(lines, lambda fields: len(fields) > 5 and fields[0][0].lower() == "x"
                    and [field.lower() for field in fields[1:4]] == wanted)
    if cut != 1:
        raise LoopError(f"found {cut} devices from xbias_rc through xbias_rb to xbias_ra in the core")
    return "\n".join([f".subckt core_loop {' '.join(ports)} xbias_rb rbf"] + lines + [".ends core_loop"])


def bias_subckt(text):
    """The bias subcircuit of a netlist, with the follower's gate cut from rb."""
    found = subckt_lines(text, "bias")
    if found is None:
        raise LoopError("the netlist has no .subckt bias")
    ports, lines = found

    # Cut the follower's gate
    def follower(fields):
        if not fields or fields[0].lower() != BREAK_DEVICE:
            return False
        if len(fields) < 5 or fields[2].lower() != BREAK_NODE:
            raise LoopError(f"{BREAK_DEVICE} does not have its gate on {BREAK_NODE}")
        return True

    cut = cut_gates(lines, follower)
    if cut != 1:
        raise LoopError(f"found {cut} devices named {BREAK_DEVICE} in the bias subcircuit")
    return "\n".join([f".subckt bias_loop {' '.join(ports)} rb rbf"] + lines + [".ends bias_loop"])


def read_complex(path, count):
    """Frequency and count complex columns of an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise LoopError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0].lower() != "frequency":
        raise LoopError(f"{path}: the first line must name frequency and the signals")
    width = 1 + 2 * count
    if len(rows) < 2 or any(len(row) != width for row in rows):
        raise LoopError(f"{path}: expected at least two rows of {width} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not a finite number")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and rising")
    return frequency, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def loop_gain(forward, back, into_return):
    """Middlebrook's combination of voltage and current injection.

    forward and back are the voltages on either side of the injected source,
    into_return the share of a unit injected current that enters the driving
    side. A negative-feedback loop comes out positive at low frequency.
    """
    voltage_ratio = -back / forward
    current_ratio = into_return / (1 - into_return)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """DC gain in dB, unity-gain frequency and phase margin of a loop gain."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError("the loop gain is below one at the lowest frequency, so there is no crossing")
    if np.real(gain[0]) <= 0:
        raise LoopError("the loop gain is not positive at the lowest frequency, so the feedback is not negative")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("the loop gain stays above one up to the highest frequency")

    # Interpolate the crossing in log frequency and log magnitude
    last = below[0]
    first = last - 1
    fraction = math.log(magnitude[first]) / (math.log(magnitude[first]) - math.log(magnitude[last]))
    unity = math.exp(math.log(frequency[first]) + fraction * (math.log(frequency[last]) - math.log(frequency[first])))
    crossing_phase = phase[first] + fraction * (phase[last] - phase[first])
    return 20 * math.log10(magnitude[0]), unity, 180 + crossing_phase


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise LoopError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # Write the deck
    print("bias_loop: cutting the core loop at the gate of xm2", flush=True)
    text = pathlib.Path(netlist).read_text(errors="replace")
    if subckt_lines(text, "bias") is not None:
        subckt, template = bias_subckt(text), DECK
    else:
        print("bias_loop: no bias subcircuit, so cutting the flat drawn core", flush=True)
        subckt, template = core_subckt(text), FLAT_DECK
    voltage = folder / "loop_voltage.txt"
    current = folder / "loop_current.txt"
    deck = folder / "bias_loop.sp"
    injections = INJECTIONS.format(voltage=voltage, current=current)
    deck.write_text(template.format(header=header, netlist=netlist, subckt=subckt, injections=injections))

    # Run both injections
    print("bias_loop: running ngspice", flush=True)
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    (folder / "bias_loop.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.M | re.I):
        raise LoopError(f"ngspice failed (exit {run.returncode}), see {folder / 'bias_loop.log'}")
    for line in run.stdout.splitlines():
        if " = " in line and ("v(rb)" in line or "ra)" in line or "ids" in line):
            print("bias_loop:", line.strip())

    # Combine and measure
    frequency, (forward, back) = read_complex(voltage, 2)
    current_frequency, (into_return,) = read_complex(current, 1)
    if len(current_frequency) != len(frequency) or np.any(current_frequency != frequency):
        raise LoopError("the two injections were not run at the same frequencies")
    gain_db, unity, phase_margin = margins(frequency, loop_gain(forward, back, into_return))
    print(f"loop_gain_db = {gain_db:.3f}")
    print(f"unity_gain_mhz = {unity / 1e6:.4f}")
    print(f"phase_margin_deg = {phase_margin:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, OSError) as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        sys.exit(1)
