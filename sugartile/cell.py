import json
import math
import os
import shutil
import subprocess
import tempfile

from . import kit as kits
from . import spice
from .errors import DesignError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TILE_SCRIPT = os.path.join(ROOT, "scripts", "tile.py")


def size(value, what):
    """A size in um: a real number, finite and positive."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{what} must be a number in um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{what} must be a positive size in um, not {value!r}")
    return float(value)


def read_json(path, what):
    """The contents of a JSON file, or a DesignError that names what the file was to hold."""
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DesignError(f"cannot read the {what}: {error}") from error
    except json.JSONDecodeError as error:
        raise DesignError(f"{path} is not valid JSON: {error}") from error


def on_grid(value, grid_nm, what):
    nm = value * 1000
    if abs(nm - round(nm / grid_nm) * grid_nm) > 1e-6:
        raise DesignError(f"{what} of {value:g} um is not on the {grid_nm} nm grid")


def count(value, what, even=False, least=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise DesignError(f"{what} must be at least {least}, not {value}")
    if even and value % 2:
        raise DesignError(f"{what} must be even, so that both ends of the row are source, not {value}")
    return value


class Cell:
    """One cell: its netlist and its tiler, from one set of parameters."""

    kind = None
    ports = ()

    def __init__(self, name, kit="ihp-sg13g2", **params):
        if not isinstance(name, str) or not name.replace("_", "").isalnum():
            raise DesignError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name
        self.kit_name = kit
        self.kit = kits.load(kit)
        self.params = params
        self.check()

    # PARAMETERS
    def check(self):
        raise NotImplementedError

    def mos_size(self, flavour, width, length, fingers):
        """Checks one device's width, length and fingers against the kit's limits."""
        if flavour not in spice.MOS_MODELS:
            raise DesignError(f"flavour must be nmos or pmos, not {flavour!r}")
        width = size(width, "width")
        length = size(length, "length")
        finger = width / fingers
        least_width = self.kit.device_limit(f"{flavour}_minW")
        least_length = self.kit.device_limit(f"{flavour}_minL")
        most_length = self.kit.device_limit(f"{flavour}_maxL")
        if finger < least_width - 1e-9:
            raise DesignError(f"finger width {finger:g} um is under the kit's least {least_width:g} um")
        if length < least_length - 1e-9:
            raise DesignError(f"length {length:g} um is under the kit's least {least_length:g} um")
        if length > most_length + 1e-9:
            raise DesignError(f"length {length:g} um is over the kit's most {most_length:g} um")
        on_grid(length, 5, "length")
        # A finger under 0.3 um off the 10 nm grid gets no contacts from the PCell.
        on_grid(finger, 10 if finger < 0.3 else 5, "finger width")
        return width, length

    # VIEWS
    def subckts(self):
        raise NotImplementedError

    def spice(self):
        return spice.netlist(f"sugartile {self.kind} {self.name}", self.subckts())

    def write_spice(self, path):
        text = self.spice()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def rows(self):
        """The device rows that the tiler draws: (flavour, finger width, length, source net, body net).

        Each row ends in a dummy finger at each side, on the row's source net, which the LVS view lists.
        """
        return []

    def draw(self, tiler):
        raise NotImplementedError

    def write_gds(self, path, klayout="klayout"):
        """Tiles the layout with the kit's PCells in klayout -zz -r scripts/tile.py."""
        path = os.path.abspath(path)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        if os.path.exists(path):
            os.remove(path)
        scratch = tempfile.mkdtemp(prefix=f"tile_{self.name}_")
        environment = dict(os.environ, KLAYOUT_PATH=self.kit.klayout_path, TMPDIR=scratch)
        command = [klayout, "-zz", "-r", TILE_SCRIPT, "-rd", f"cell={self.name}", "-rd", f"kind={self.kind}",
                   "-rd", f"kit={self.kit_name}", "-rd", f"params={json.dumps(self.params)}", "-rd", f"out={path}"]
        try:
            result = subprocess.run(command, env=environment, capture_output=True, text=True)
        except OSError as error:
            raise DesignError(f"cannot run {klayout}: {error}") from error
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        if result.returncode != 0 or not os.path.isfile(path):
            raise DesignError(f"tiling {self.name} failed:\n{result.stdout}{result.stderr}")
        return path
