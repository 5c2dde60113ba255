import json
import os
import xml.etree.ElementTree as ElementTree

from .errors import DesignError

KITS = {"ihp-sg13g2": "ihp-sg13g2"}


def _micron(text):
    value = str(text).strip()
    scale = 1.0
    for suffix, factor in (("u", 1.0), ("n", 1e-3), ("m", 1e3)):
        if value.endswith(suffix):
            value, scale = value[:-1], factor
            break
    return float(value) * scale


class Kit:
    """Paths, layers and rule values of one process kit, read from its own files."""

    def __init__(self, name="ihp-sg13g2", pdk_root=None):
        if name not in KITS:
            raise DesignError(f"unknown kit '{name}': sugartile knows {', '.join(sorted(KITS))}")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise DesignError("PDK_ROOT is not set, so the kit's files cannot be found")
        self.name = name
        self.root = os.path.join(root, KITS[name])
        self.klayout_path = os.path.join(self.root, "libs.tech", "klayout")
        self.models = os.path.join(self.root, "libs.tech", "ngspice", "models")
        self.drc_rules_file = os.path.join(self.klayout_path, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
        self.device_file = os.path.join(self.klayout_path, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        self.layer_file = os.path.join(self.klayout_path, "tech", "sg13g2.lyp")
        for path in (self.drc_rules_file, self.device_file, self.layer_file):
            if not os.path.isfile(path):
                raise DesignError(f"kit file missing: {path}")
        with open(self.drc_rules_file) as handle:
            self.rules = json.load(handle)["drc_rules"]
        with open(self.device_file) as handle:
            self.device_params = json.load(handle)["techParams"]
        self.layers = self._read_layers()

    def _read_layers(self):
        layers = {}
        tree = ElementTree.parse(self.layer_file)
        for entry in tree.iter("properties"):
            name = entry.findtext("name")
            source = entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            number, datatype = source.split("@")[0].split("/")
            layers[name.strip()] = (int(number), int(datatype))
        return layers

    def rule(self, key):
        """A rule value in um, from the kit's DRC deck, or from its PCell tech file where the deck has none."""
        if key in self.rules:
            return float(self.rules[key])
        if key in self.device_params and isinstance(self.device_params[key], (int, float)):
            return float(self.device_params[key])
        raise DesignError(f"rule {key} is in neither the kit's DRC rule file nor its PCell tech file")

    def nm(self, key):
        return int(round(self.rule(key) * 1000))

    def device_limit(self, key):
        """A device limit in um (such as nmos_minW), from the kit's PCell tech file."""
        if key not in self.device_params:
            raise DesignError(f"device limit {key} is not in the kit's PCell tech file")
        return _micron(self.device_params[key])

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise DesignError(f"layer {key} is not in the kit's layer file")
        return self.layers[key]


_loaded = {}


def load(name="ihp-sg13g2"):
    if name not in _loaded:
        _loaded[name] = Kit(name)
    return _loaded[name]
