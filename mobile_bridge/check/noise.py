import math
import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

from ..measure import noise
from ..netlist.comparator import comparator_circuit
from ..sizing import dac
from ..sizing.comparator import preamp_sigma

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "noise.sp"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

# Hang guard for one run of the bench; a run that needs it fails the check.
TIMEOUT = 1800

# The MIM corner that goes with each MOS process in the sign-off corners
CAPACITOR_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}

# The equation may overstate the simulated sigma, which only costs energy, but not understate it
# by more than this; the ratio of the two runs must follow sqrt(C2 / C1) this closely.
UNDERSTATEMENT = 0.10
RATIO_TOLERANCE = 0.15


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    capacitance: float
    predicted: float
    simulated: float

    @property
    def ratio(self):
        return self.simulated / self.predicted


@dataclass(frozen=True)
class Verdict:
    points: tuple
    failures: tuple

    @property
    def passed(self):
        return not self.failures


# JUDGEMENT

def judge(points):
    """The simulated sigma against the equation at each capacitance, and its scaling between them."""
    if len(points) != 2:
        raise CheckError("the check needs two capacitances")
    failures = []
    for point in points:
        if point.ratio > 1 + UNDERSTATEMENT:
            failures.append(f"at {point.capacitance * 1e15:.0f} fF the bench gives {point.simulated * 1e6:.1f} uV, "
                            f"{point.ratio - 1:.0%} over the equation's {point.predicted * 1e6:.1f} uV")
    large, small = sorted(points, key=lambda point: point.capacitance, reverse=True)
    expected = math.sqrt(large.capacitance / small.capacitance)
    measured = small.simulated / large.simulated
    if abs(measured / expected - 1) > RATIO_TOLERANCE:
        failures.append(f"sigma grows {measured:.3f} times from {large.capacitance * 1e15:.0f} fF to "
                        f"{small.capacitance * 1e15:.0f} fF, the equation gives {expected:.3f}")
    return Verdict(tuple(points), tuple(failures))


def report(verdict):
    lines = [f"{'C a side':>10} {'equation':>10} {'bench':>10} {'ratio':>7}"]
    for point in verdict.points:
        lines.append(f"{point.capacitance * 1e15:8.0f} fF {point.predicted * 1e6:7.1f} uV "
                     f"{point.simulated * 1e6:7.1f} uV {point.ratio:7.3f}")
    lines += [f"fails: {failure}" for failure in verdict.failures]
    lines.append("noise equation confirmed" if verdict.passed else "noise equation not confirmed")
    return "\n".join(lines)


# RUNS

def header(corner, netlist):
    models = f"mos_{corner.process}"
    capacitors = CAPACITOR_CORNERS[corner.process]
    return (f".lib cornerMOSlv.lib {models}\n.lib cornerCAP.lib {capacitors}\n.temp {corner.temp_c:g}\n"
            f".param vdd={corner.vdd:g}\n.include {netlist}\n")


def white_deck(text, corner, netlist, capacitance):
    """The bench with the corner in front, its 1/f part off and its levels placed for the
    integration capacitance drawn."""
    title, rest = text.split("\n", 1)
    if ".param flicker_scale=1\n" not in rest:
        raise CheckError(f"{DECK.name} has no .param flicker_scale=1 to turn off")
    rest, count = re.subn(r"^\.param integration_capacitance=\S+$", f".param integration_capacitance={capacitance:.6g}",
                          rest, flags=re.M)
    if count != 1:
        raise CheckError(f"{DECK.name} has no .param integration_capacitance to set")
    return f"{title}\n{header(corner, netlist)}{rest.replace('.param flicker_scale=1', '.param flicker_scale=0')}"


def points(spec, kit, block):
    """The sized integration capacitance and half of it."""
    sizing = block.comparator
    chosen = []
    for capacitance in (sizing.integration_capacitance, sizing.integration_capacitance / 2):
        count, side = dac.parallel_mims(kit, capacitance)
        drawn = count * kit.mim_capacitance(side, side)
        chosen.append((drawn, replace(sizing.devices, integration_side=side, integration_count=count)))
    return chosen


def run(spec, kit, block, scratch):
    corner = next(corner for corner in spec.corners if corner.name == block.comparator.corner)
    scratch = Path(scratch)
    try:
        spiceinit = (kit.root / SPICEINIT).read_text() + "set num_threads=1\n"
        text = DECK.read_text()
    except OSError as error:
        raise CheckError(f"cannot read {error.filename}: {error.strerror}") from None

    # both capacitances at once, one ngspice thread each
    jobs = []
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.root.parent), OMP_NUM_THREADS="1")
    for capacitance, devices in points(spec, kit, block):
        folder = scratch / f"c{capacitance * 1e15:.0f}f"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        (folder / "comparator.spice").write_text(comparator_circuit(devices).spice())
        (folder / "noise.sp").write_text(white_deck(text, corner, "comparator.spice", capacitance))
        log = open(folder / noise.LOG, "w")
        try:
            process = subprocess.Popen(["ngspice", "-b", "noise.sp"], cwd=folder, env=environment,
                                       stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CheckError("ngspice is not on the PATH") from None
        jobs.append((capacitance, folder, process, log))

    results = []
    for capacitance, folder, process, log in jobs:
        try:
            status = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            process.kill()
            raise CheckError(f"{folder.name}: no result within {TIMEOUT} s") from None
        finally:
            log.close()
        if status != 0:
            raise CheckError(f"{folder.name}: ngspice ended with status {status}")
        try:
            fit = noise.measure(folder).fit
        except noise.NoiseError as error:
            raise CheckError(f"{folder.name}: {error}") from None
        lsb = 2 * corner.vdd / 4096
        predicted = preamp_sigma(corner.temp_c, capacitance)
        results.append(Point(capacitance, predicted, fit.sigma_lsb * lsb))
    return judge(results)
