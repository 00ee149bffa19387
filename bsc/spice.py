"""Running ngspice from the bench scripts."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from bsc.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 105, "rescap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low"},
}
# The sign-off tool starts ngspice with these lines for the kit. Without ng_nomodcheck and ngbehavior=hsa
# the kit's high-threshold PMOS fails BSIM4's parameter check at ss and 105 C.
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERRORS = re.compile(r"(?im)^(?:.*\berror\b.*|.*singular matrix.*|.*timestep too small.*|.*no such vector.*|.*could not find.*)$")


# bsc_bias with its outputs that the bench does not use loaded as their blocks' input legs load them
BIAS = """xbias vdda 0 analog_pd vp055 vp070 vp085 vp115 ib_cp ib_amp ib_vco ib_presc ib_div2 ib_buf bsc_bias
* The other outputs feed NMOS diodes like the input legs of their blocks.
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_presc ib_presc ib_presc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"""


METER_COULOMBS_PER_VOLT = 1e-12  # v(qmeter) of charge_meter, 1 mV a fC


def charge_meter(source):
    """Lines of a meter whose node qmeter carries the charge that has passed through source, from zero at
    the operating point."""
    # The meter's capacitor integrates with the circuit's own steps, trapezoidal or first order after a
    # breakpoint, so trap's alternating current into a held node cancels as it does in the circuit. A
    # trapezoid over the sampled current is off by half a step's alternating current at every breakpoint.
    # The copy is a millionth and the capacitor 1 aF, so the meter's charge never limits the step.
    return f"""fmeter 0 qmeter {source} 1e-6
cmeter qmeter 0 1e-18
.ic v(qmeter)=0"""


def marker(name, times, stop):
    """A source on a node of its own with a PWL corner at each of times, so that each is a breakpoint."""
    corners = sorted({round(time, 15) for time in times if 0 < time < stop})
    points = [(0.0, 0)] + [(time, (number + 1) % 2) for number, time in enumerate(corners)]
    if points[-1][0] < stop:
        points.append((stop, points[-1][1]))
    return f"v{name} {name} 0 pwl(" + " ".join(f"{time * 1e9:.5f}n {level}" for time, level in points) + ")"


class SimulationError(RuntimeError):
    pass


class Setting:
    """Header, netlist and run folder: the sign-off tool's, or made here for a hand run."""

    def __init__(self, header, netlist, folder, vdd, corner):
        self.header, self.netlist, self.folder, self.vdd, self.corner = Path(header), Path(netlist), Path(folder), vdd, corner

    def includes(self):
        # The kit's cell library is included for the bench's own drivers, because the netlist holds
        # only the cells that the blocks use. Its copies of those cells are the same text.
        return f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n.include {self.header}\n.include {self.netlist}\n"


def setting(blocks, description=None, argv=None):
    """The bench's setting: from SIGNOFF_* when the sign-off tool runs it, else from --corner and --dir."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", choices=sorted(CORNERS), help="hand run at this corner")
    parser.add_argument("--dir", help="run folder of a hand run")
    arguments = parser.parse_args(argv)
    if "SIGNOFF_NETLIST" in os.environ and arguments.corner is None:
        folder = Path(os.environ["SIGNOFF_DIR"])
        return Setting(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                       float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", ""))
    if arguments.corner is None or arguments.dir is None:
        parser.error("outside the sign-off tool, give --corner and --dir")
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = CORNERS[arguments.corner]
    (folder / "header.spice").write_text(hand_header(arguments.corner))
    netlist = "".join(f".include {ROOT / 'spice' / (block + '.spice')}\n" for block in blocks)
    (folder / "cells.spice").write_text(netlist)
    hand_start_up(folder)
    return Setting(folder / "header.spice", folder / "cells.spice", folder, corner["vdd"], arguments.corner)


def hand_start_up(folder):
    """For a hand run, the start-up file that the sign-off tool gives ngspice."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return
    place = Path(folder) / "start_up"
    place.mkdir(parents=True, exist_ok=True)
    (place / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(place)


def hand_header(corner_name):
    """The same model set as the sign-off tool's header for that corner."""
    corner = CORNERS[corner_name]
    models, rc = KIT / "libs.tech/combined", corner["rescap"]
    nominal = {"typical": "nom"}.get(rc, rc)
    files = [f"continuous/parameters_fet_{corner['process']}.spice", f"continuous/parameters_res_{nominal}.spice",
             f"continuous/parameters_cap_{nominal}.spice",
             *(f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
             f"corners/{corner['process']}.spice", f"corners/{corner['process']}/specialized_cells.spice",
             f"rescap/res_{rc}__cap_{rc}.spice", f"rescap/res_{rc}__cap_{rc}__lin.spice"]
    return (f"* hand run at {corner_name}\n"
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
            + "".join(f".include {models / name}\n" for name in files)
            + f".temp {corner['temp']}\n"
            f".param vdd={corner['vdd']}\n")


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode and return its output; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran over {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {done.returncode}; see {name}.log")
    found = [line for line in ERRORS.findall(log) if "warning" not in line.lower()]
    if found:
        raise SimulationError(f"{path}: {found[0].strip()}")
    return log


def measures(log, names):
    """Values of .meas results printed as 'name = value', each one required."""
    values = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
        if not match:
            raise SimulationError(f"the measure {name} is missing or failed")
        values[name] = float(match[1])
    return values


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench_main(main, name):
    """Run a bench; a failed simulation or measurement ends it with one line on stderr and exit status 1."""
    try:
        main()
    except (SimulationError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"{name}: {error}")
