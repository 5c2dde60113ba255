import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field

from ..cell import ROOT
from ..errors import DesignError
from ..neuron.lif import PARAMETERS, TOPOLOGY, Lif
from ..primitives.cmim_plate import plate_capacitance
from ..spice import MOS_MODELS, number

LIMITS = os.path.join(ROOT, "signoff", "lif.limits.toml")
OUT = os.path.join(ROOT, "build", "sizing", "lif.json")

# REST CORNER
SECTION = "mos_ff"
TEMPERATURE = 85

# LEAK BIAS REPLICA
# The replica keeps its own size, so a widened leak in the parameters does not widen it.
REPLICA_W = 0.5
REPLICA_L = 2.0
REPLICA_DRAIN = 0.5  # V, the membrane's working level
SWEEP_SPAN = 0.5  # V either side of VREST
SWEEP_STEPS = 1000
REPLICA_TOLERANCE = 0.01

# REFRACTORY DISCHARGE REPLICA, a copy of the discharge device
DISCHARGE_W = 0.15
DISCHARGE_L = 0.13

AGREEMENT = 0.01  # nominal against drawn hand values

_ROW = re.compile(r"^ROW\s+(\S+)\s*(.*)$")


class SizingError(Exception):
    """A figure that could not be obtained: a missing tool, a failed run or output that does not parse."""


@dataclass
class Sizing:
    cell: Lif
    parameters: str
    hand: dict
    rest: dict
    limits: dict
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


# PARAMETERS
def level(value, what, low, high):
    """A voltage or current from the bias block: a finite number between low and high."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"bias {what} must be a number, not {value!r}")
    if not low <= value <= high:
        raise DesignError(f"bias {what} of {value:g} is outside {low:g} to {high:g}")
    return float(value)


def rest_nets(cell):
    """Every net's voltage at rest, except VBLEAK and VRFR, and the two replicas' settings: the leak's
    reference current in A, and the discharge's current in A with its drain voltage."""
    bias = cell.bias
    if not isinstance(bias, dict):
        raise DesignError("neuron parameters must give bias as a JSON object")
    for key in ("VREST_v", "VBLEAK_pa", "VRFR_na", "VRFR_drain_v", "VADP_v"):
        if key not in bias:
            raise DesignError(f"neuron bias lacks {key}")
    vrest = level(bias["VREST_v"], "VREST_v", 0, cell.vdd)
    reference = level(bias["VBLEAK_pa"], "VBLEAK_pa", 0, 1e6) * 1e-12
    discharge = level(bias["VRFR_na"], "VRFR_na", 0, 1e3) * 1e-9
    if reference <= 0 or discharge <= 0:
        raise DesignError("bias VBLEAK_pa and VRFR_na must be positive currents")
    nets = {
        "VDD": cell.vdd,
        "VSS": 0.0,
        "VREST": vrest,
        "IIN": vrest,
        "fire_n": cell.vdd,
        "SPIKE": 0.0,
        "refractory": 0.0,
        "adaptation": 0.0,
        "VADP": level(bias["VADP_v"], "VADP_v", 0, cell.vdd),
    }
    for name, terminals in TOPOLOGY.items():
        for net in terminals:
            if net not in REPLICA_NETS and net not in nets:
                raise DesignError(f"{name} sits on net {net}, which has no rest level")
    return nets, {"VBLEAK": reference, "VRFR": (discharge, level(bias["VRFR_drain_v"], "VRFR_drain_v", 0, cell.vdd))}


# Nets that a replica sets, and the replica's source for each.
REPLICA_NETS = {"VBLEAK": "vreplica_g", "VRFR": "vdischarge_g"}


def read_limits(path=LIMITS):
    """The kick and rest current rows of the locked limits file."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits in {path}: {error}") from error
    try:
        return {"kick_mv": (float(rows["kick"]["min"]), float(rows["kick"]["max"])),
                "rest_na": float(rows["rest_current"]["max"])}
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path} lacks a usable kick or rest_current row: {error}") from error


# HAND VALUES
def hand_values(cell):
    """Kick in mV and stored energy in pJ, from the nominal and from the drawn capacitances."""
    drawn_cmem, drawn_cfb = cell.plate_capacitances()
    values = {}
    for source, cmem, cfb in (("nominal", cell.cmem, cell.cfb), ("drawn", drawn_cmem, drawn_cfb)):
        values[source] = {
            "cmem_pf": cmem * 1e12,
            "cfb_pf": cfb * 1e12,
            "kick_mv": cell.vdd * cfb / (cmem + cfb) * 1e3,
            "energy_pj": 0.5 * cmem * cell.vdd ** 2 * 1e12,
        }
    return values


def judge_hand(hand, limits):
    failures = []
    for figure, unit in (("kick_mv", "mV"), ("energy_pj", "pJ")):
        nominal, drawn = hand["nominal"][figure], hand["drawn"][figure]
        if abs(drawn / nominal - 1) > AGREEMENT:
            failures.append(f"{figure}: drawn {drawn:.3f} {unit} and nominal {nominal:.3f} {unit} differ by more "
                            f"than {AGREEMENT * 100:g}%")
    low, high = limits["kick_mv"]
    for source in ("nominal", "drawn"):
        kick = hand[source]["kick_mv"]
        if not low <= kick <= high:
            failures.append(f"kick_mv: {source} kick {kick:.2f} mV is outside the kick row, {low:g} mV to {high:g} mV")
    return failures


# REST DECK
def rest_deck(cell, nets, replicas):
    vrest = nets["VREST"]
    reference = replicas["VBLEAK"]
    discharge, discharge_drain = replicas["VRFR"]
    low, high = vrest - SWEEP_SPAN, vrest + SWEEP_SPAN
    lines = [
        f"sizing {cell.name}: device currents at rest, ff 85 C",
        f".lib cornerMOSlv.lib {SECTION}",
        f".temp {TEMPERATURE}",
        "",
        "* LEAK BIAS REPLICA",
        f"Vreplica_d replica_d 0 {REPLICA_DRAIN:g}",
        "Vreplica_g replica_g 0 0",
        f"Vreplica_s replica_s 0 {vrest:g}",
        f"Xreplica replica_d replica_g replica_s 0 {MOS_MODELS['nmos']} w={number(REPLICA_W)} "
        f"l={number(REPLICA_L)} ng=1",
        "",
        "* REFRACTORY DISCHARGE REPLICA",
        f"Vdischarge_d discharge_d 0 {discharge_drain:g}",
        "Vdischarge_g discharge_g 0 0",
        f"Xdischarge discharge_d discharge_g 0 0 {MOS_MODELS['nmos']} w={number(DISCHARGE_W)} "
        f"l={number(DISCHARGE_L)} ng=1",
        "",
        "* DEVICES AT REST",
        "* Each device has its own source on every terminal, so its currents are read apart from the others.",
    ]
    on_bias = {net: [source] for net, source in REPLICA_NETS.items()}
    for name, (flavour, width, length, fingers) in cell.devices.items():
        for terminal, net in zip("dgsb", TOPOLOGY[name]):
            lines.append(f"V{terminal}_{name} {terminal}_{name} 0 {0 if net in REPLICA_NETS else nets[net]:g}")
            if net in REPLICA_NETS:
                on_bias[net].append(f"v{terminal}_{name}")
        lines.append(f"X{name} d_{name} g_{name} s_{name} b_{name} {MOS_MODELS[flavour]} "
                     f"w={number(width)} l={number(length)} ng={fingers}")

    lines += [
        "",
        ".control",
        "* VBLEAK AND VRFR FROM THEIR REPLICAS",
        f"dc vreplica_g {low:.4f} {high:.4f} {(high - low) / SWEEP_STEPS:.6f}",
        f"meas dc vbleak when i(vreplica_d)={-reference:.6e} cross=1",
        "echo ROW vbleak $&vbleak",
        *[f"alter {source} dc = vbleak" for source in on_bias["VBLEAK"]],
        f"dc vdischarge_g 0 {cell.vdd:g} {cell.vdd / SWEEP_STEPS:.6f}",
        f"meas dc vrfr when i(vdischarge_d)={-discharge:.6e} cross=1",
        "echo ROW vrfr $&vrfr",
        *[f"alter {source} dc = vrfr" for source in on_bias["VRFR"]],
        "",
        "* OPERATING POINT",
        "op",
        "echo ROW replica $&i(vreplica_d)",
        "echo ROW discharge $&i(vdischarge_d)",
        *[f"echo ROW {name} $&i(vd_{name}) $&i(vg_{name}) $&i(vs_{name}) $&i(vb_{name})" for name in cell.devices],
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# CROWBAR DECK
# The first inverter's current in a DC sweep of the membrane at typical, with the second inverter to
# find the trip level. Its peak below the trip level is the hand value of the firing bench's crowbar
# current, which the neuron draws from VREST as its membrane ramps slowly through that level.
CROWBAR_SECTION = "mos_tt"
CROWBAR_TEMPERATURE = 27
CROWBAR_STEP = 0.001  # V
INVERTERS = ("inv1_n", "inv1_p", "inv2_n", "inv2_p")


def crowbar_deck(cell, vrest):
    lines = [
        f"sizing {cell.name}: first inverter's current against the membrane, tt 27 C",
        f".lib cornerMOSlv.lib {CROWBAR_SECTION}",
        f".temp {CROWBAR_TEMPERATURE}",
        f"Vdd VDD 0 {cell.vdd:g}",
        "Vss VSS 0 0",
        f"Vrest VREST 0 {vrest:g}",
        f"Vmembrane IIN 0 {vrest:g}",
    ]
    for name in INVERTERS:
        flavour, width, length, fingers = cell.devices[name]
        lines.append(f"X{name} {' '.join(TOPOLOGY[name])} {MOS_MODELS[flavour]} w={number(width)} "
                     f"l={number(length)} ng={fingers}")
    lines += [
        ".control",
        f"dc vmembrane {vrest:g} {cell.vdd:g} {CROWBAR_STEP:g}",
        f"meas dc trip find v(IIN) when v(SPIKE)={cell.vdd / 2:g} rise=1",
        "let crowbar = i(vrest)",
        f"meas dc peak max crowbar from={vrest:g} to=trip",
        "echo ROW crowbar $&peak $&trip",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crowbar_current(cell, folder):
    """Peak of the first inverter's current into VREST below the trip level, in nA, and the trip level in mV."""
    nets, _ = rest_nets(cell)
    text, log = run_ngspice(cell, crowbar_deck(cell, nets["VREST"]), folder, name="crowbar")
    rows = parse_rows(text, [], log, expected={"crowbar": 2})
    peak, trip = rows["crowbar"]
    if peak <= 0:
        raise SizingError(f"the first inverter's peak current reads {peak:g} A, see {log}")
    return {"corner": "typical", "peak_na": peak * 1e9, "trip_mv": trip * 1e3}


# HOLD DECK
# The refractory discharge's current against its drain voltage at typical, on the gate that the bench's
# replica sets, and the reset's gate level at which it can no longer sink the refractory bench's input.
# Integrating the hold plate over that current, from the node's peak down to the release level, is the
# hand value of the refractory bench's hold.
HOLD_SECTION = "mos_tt"
HOLD_TEMPERATURE = 27
HOLD_INPUT = 10e-9  # A, the refractory bench's input step
HOLD_DRAINS = [round(0.10 + 0.02 * step, 2) for step in range(56)]  # V, 0.10 V to 1.20 V


def hold_deck(cell, nets, replicas):
    discharge, drain = replicas["VRFR"]
    _, dw, dl, dng = cell.devices["rfr_discharge"]
    _, rw, rl, rng = cell.devices["reset"]
    nmos = MOS_MODELS["nmos"]
    lines = [
        f"sizing {cell.name}: refractory discharge against its drain voltage, tt 27 C",
        f".lib cornerMOSlv.lib {HOLD_SECTION}",
        f".temp {HOLD_TEMPERATURE}",
        "* The replica keeps the bench's size, and the cell's discharge sits on the replica's gate.",
        f"Vreplica_d replica_d 0 {drain:g}",
        "Vgate gate 0 0.2",
        f"Xreplica replica_d gate 0 0 {nmos} w={number(DISCHARGE_W)} l={number(DISCHARGE_L)} ng=1",
        f"Vdrain drain 0 {drain:g}",
        f"Xdischarge drain gate 0 0 {nmos} w={number(dw)} l={number(dl)} ng={dng}",
        f"Vreset_drain reset_drain 0 {REPLICA_DRAIN:g}",
        "Vreset_gate reset_gate 0 0.2",
        f"Vrest rest 0 {nets['VREST']:g}",
        f"Xreset reset_drain reset_gate rest 0 {nmos} w={number(rw)} l={number(rl)} ng={rng}",
        ".control",
        "dc vgate 0 0.8 1m",
        "let discharge = -i(vreplica_d)",
        f"meas dc vrfr find v(gate) when discharge={discharge:g}",
        "echo ROW gate $&vrfr",
        "alter vgate dc = vrfr",
        "dc vreset_gate 0 1.2 1m",
        "let reset = -i(vreset_drain)",
        f"meas dc release find v(reset_gate) when reset={HOLD_INPUT:g}",
        "echo ROW release $&release",
    ]
    for index, level in enumerate(HOLD_DRAINS):
        lines += [f"alter vdrain dc = {level:g}", "op", "let carried = i(vdrain)",
                  f"echo ROW d{index} {level:g} $&carried"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def hold_table(cell, folder):
    """The discharge's current in nA at each drain voltage of HOLD_DRAINS, the gate and the reset's release level."""
    nets, replicas = rest_nets(cell)
    text, log = run_ngspice(cell, hold_deck(cell, nets, replicas), folder, name="hold")
    expected = {"gate": 1, "release": 1, **{f"d{index}": 2 for index in range(len(HOLD_DRAINS))}}
    rows = parse_rows(text, [], log, expected=expected)
    vrfr, release = rows["gate"][0], rows["release"][0]
    currents = []
    for index, level in enumerate(HOLD_DRAINS):
        drain, current = rows[f"d{index}"]
        if abs(drain - level) > 1e-6 or -current <= 0:
            raise SizingError(f"row d{index} reads {drain:g} V and {current:g} A, see {log}")
        currents.append(-current * 1e9)
    plates = [plate_capacitance(cell.kit, width, length) for _, top, _, width, length in cell.plates
              if top == "refractory"]
    if len(plates) != 1:
        raise SizingError("the neuron has no refractory hold plate, so its hold has no hand value")
    return {"corner": "typical", "vrfr_v": vrfr, "release_v": release, "input_na": HOLD_INPUT * 1e9,
            "plate_pf": plates[0] * 1e12, "drain_v": list(HOLD_DRAINS), "discharge_na": currents}


# NGSPICE RUN
def run_ngspice(cell, deck, folder, name="rest"):
    """Runs the deck with ngspice -b in its own folder and returns the output and the log's path."""
    program = shutil.which("ngspice")
    if program is None:
        raise SizingError(f"ngspice is not on PATH, so the {name} deck cannot be simulated")
    init = os.path.join(cell.kit.root, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise SizingError(f"kit file missing: {init}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)

    environment = dict(os.environ, PDK_ROOT=os.path.dirname(cell.kit.root), PDK=os.path.basename(cell.kit.root),
                       OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                text=True)
    except OSError as error:
        raise SizingError(f"cannot run {program}: {error}") from error
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr, log


def parse_rows(text, devices, log="the ngspice log", expected=None):
    """The ROW lines of the log: VBLEAK and VRFR in V, the replicas' currents and each device's four source
    currents in A."""
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise SizingError(f"ngspice reported '{line.strip()}', see {log}")
    if expected is None:
        expected = {"vbleak": 1, "vrfr": 1, "replica": 1, "discharge": 1, **{name: 4 for name in devices}}
    rows = {}
    for line in text.splitlines():
        match = _ROW.match(line.strip())
        if not match:
            continue
        name, fields = match.group(1), match.group(2).split()
        if name not in expected or name in rows:
            raise SizingError(f"unexpected line '{line.strip()}' in {log}")
        if len(fields) != expected[name]:
            raise SizingError(f"line '{line.strip()}' in {log} should hold {expected[name]} values")
        try:
            values = [float(word) for word in fields]
        except ValueError:
            raise SizingError(f"cannot read the numbers of '{line.strip()}' in {log}") from None
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"line '{line.strip()}' in {log} holds a value that is not finite")
        rows[name] = values
    missing = sorted(set(expected) - set(rows))
    if missing:
        raise SizingError(f"no ROW line for {', '.join(missing)} in {log}")
    return rows


def device_currents(raw):
    """Drain, gate and total current in A of one device, from its d, g, s, b source currents.

    The total is what the sources deliver, so that a current entering at one terminal and leaving at
    another counts once. The drain figure is the total less the gate current (channel and junction)."""
    delivered = [-value for value in raw]
    total = sum(value for value in delivered if value > 0)
    gate = abs(delivered[1])
    drain = total - gate
    if drain < -1e-4 * total:
        raise SizingError(f"source currents {raw} do not add up")
    return max(drain, 0.0), gate, total


def rest_currents(cell, folder):
    nets, replicas = rest_nets(cell)
    deck = rest_deck(cell, nets, replicas)
    text, log = run_ngspice(cell, deck, folder)
    rows = parse_rows(text, cell.devices, log)

    reference = replicas["VBLEAK"]
    discharge = replicas["VRFR"][0]
    for name, wanted in (("replica", reference), ("discharge", discharge)):
        carried = -rows[name][0]
        if abs(carried / wanted - 1) > REPLICA_TOLERANCE:
            raise SizingError(f"the {name} replica carries {carried * 1e12:.1f} pA, not {wanted * 1e12:g} pA, "
                              f"see {log}")
    devices = {}
    for name in cell.devices:
        drain, gate, total = device_currents(rows[name])
        devices[name] = {"drain_pa": drain * 1e12, "gate_pa": gate * 1e12, "total_pa": total * 1e12}
    return {
        "corner": "ff",
        "temp_c": TEMPERATURE,
        "vbleak_v": rows["vbleak"][0],
        "vrfr_v": rows["vrfr"][0],
        "reference_pa": reference * 1e12,
        "discharge_na": discharge * 1e9,
        "nets_v": nets,
        "devices": devices,
        "total_na": sum(device["total_pa"] for device in devices.values()) * 1e-3,
        "log": log,
    }


# SIZING
def size_lif(parameters=PARAMETERS, folder=None, limits_path=LIMITS):
    """Builds the neuron from its parameters, works out its hand values and rest currents, and judges them."""
    cell = Lif("lif", parameters=parameters)
    limits = read_limits(limits_path)
    hand = hand_values(cell)
    folder = folder or os.path.join(os.path.dirname(OUT), "run", cell.name)
    rest = rest_currents(cell, folder)
    hand["crowbar"] = crowbar_current(cell, folder)
    hand["hold"] = hold_table(cell, folder)
    sizing = Sizing(cell, os.path.abspath(parameters), hand, rest, limits)
    sizing.failures += judge_hand(hand, limits)
    if rest["total_na"] > limits["rest_na"]:
        sizing.failures.append(f"rest_na: the devices draw {rest['total_na']:.3f} nA at ff 85 C, over the "
                               f"{limits['rest_na']:g} nA of the rest current row")
    return sizing


def record(sizing):
    cell = sizing.cell
    devices = {}
    for name, (flavour, width, length, fingers) in cell.devices.items():
        devices[name] = {"flavour": flavour, "w_um": width, "l_um": length, "ng": fingers,
                         "terminals": dict(zip(("d", "g", "s", "b"), TOPOLOGY[name])),
                         "rest": sizing.rest["devices"][name]}
    rest = {key: value for key, value in sizing.rest.items() if key not in ("devices", "log")}
    rest["limit_na"] = sizing.limits["rest_na"]
    return {
        "cell": cell.name,
        "parameters": sizing.parameters,
        "vdd_v": cell.vdd,
        "cmem_plates": cell.cmem_plates,
        "cmem_side_um": cell.cmem_side,
        "plates_um": {name: [width, length] for name, _, _, width, length in cell.plates},
        "devices": devices,
        "hand": sizing.hand,
        "kick_row_mv": list(sizing.limits["kick_mv"]),
        "rest": rest,
    }


def rounded(value):
    """The record's numbers to 6 significant digits, which is all that ngspice prints."""
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [rounded(item) for item in value]
    if isinstance(value, float):
        return float(f"{value:.6g}")
    return value


def write_record(sizing, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        json.dump(rounded(record(sizing)), handle, indent=2)
        handle.write("\n")
    return path
