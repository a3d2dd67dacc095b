"""SNDR of the cdac in the real-number model, with the budgeted comparator

The cdac's unit capacitances are simulated at the corner (benches/model/caps.sp,
the model bench's own caps deck), and the model converts the model bench's
-1 dBFS sine with them. The comparator is the one the architecture budgets, with no
offset, noise or delay of its own to measure, so the figure is the cdac's share
of the SNDR and the run takes well under a minute where the model bench takes ten.
"""

import importlib.util
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The model bench's helpers, loaded by path beside the model/ folder's modules
_spec = importlib.util.spec_from_file_location("pipsar_model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

# The comparator of the architecture's budgets: no offset, the 0.42 mV trim step at tt,
# no noise, and a decision at every overdrive within the 50 ns enable delay
# at tt, with the 2 ns clear of the output latch.
TRIM_STEP_MV = 0.42
DELAY_NS = 50.0
CLEAR_NS = 2.0
# Comparator input and top-plate switch on each top plate, about what the
# model bench's noise deck measures at tt (140 fF); it scales both halves alike.
TOP_FF = 140.0
SEED = 1


def plan_trips():
    """Trip point of each trim code in mV, evenly spaced about code 64."""
    return [(code - 64) * TRIM_STEP_MV for code in range(128)]


def write_params(path, groups):
    """The model's parameter file for the cdac's groups and the budgeted comparator."""
    delays = [DELAY_NS] * len(bench.OVERDRIVES_MV)
    bench.write_params(path, plan_trips(), 0.0, delays, CLEAR_NS, groups, {"p": TOP_FF, "n": TOP_FF}, SEED)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"cdac_sndr: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    print(f"cdac_sndr: corner {os.environ.get('SIGNOFF_CORNER', '?')}, in {folder}", flush=True)
    build, spectrum = bench.load_model_tools()
    try:
        units = bench.array_units(netlist)
        groups = bench.read_caps(bench.run_ngspice(folder, "caps", bench.caps_deck(header, netlist, units)), units)
        print(f"cdac_sndr: MSB groups {groups['p'][9]:.1f} and {groups['n'][9]:.1f} fF, "
              f"bit 8 groups {groups['p'][8]:.1f} and {groups['n'][8]:.1f} fF")
        executable = build.build(folder / "model_build", root=ROOT, jobs=1)
        params = folder / "model_params.txt"
        write_params(params, groups)
        record = spectrum.read_codes(build.run(executable, params, folder / "model_codes.txt", log=folder / "model_run.log"))
        sndr = spectrum.sndr_db(record.codes, record.cycles)
    except (bench.ModelError, build.BuildError, spectrum.CodesError, OSError, ValueError) as error:
        print(f"cdac_sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"model_code = {record.trim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
