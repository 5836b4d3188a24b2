import json
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KITS = {"ihp-sg13g2": "ihp-sg13g2"}

MODELS = "libs.tech/ngspice/models"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_VALUES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KitError(Exception):
    pass


@dataclass(frozen=True, eq=False)
class Kit:
    name: str
    root: Path
    mim_area_f_per_um2: float
    mim_fringe_f_per_um: float
    mim_mismatch_um: float
    layers: dict = field(repr=False)
    rules: dict = field(repr=False)

    def layer(self, name, purpose="drawing"):
        key = f"{name}.{purpose}"
        if key not in self.layers:
            raise KitError(f"kit {self.name}: no layer {key} in the layer properties")
        return self.layers[key]

    def rule(self, name):
        """Value of a rule named as in the kit's layout rules, such as 'Gat.a' or 'M2.b'.

        Most are um or um2; the rules ending in _nr are counts."""
        key = rule_key(name)
        if key not in self.rules:
            raise KitError(f"kit {self.name}: no rule {name} in the rule values")
        return self.rules[key]

    @property
    def grid(self):
        return self.rules["grid"]

    @property
    def narrowest_finger(self):
        """Narrowest MOS finger in um: Activ that meets Act.a and holds a contact (Cnt.a and Cnt.c)."""
        return round(max(self.rule("Act.a"), self.rule("Cnt.a") + 2 * self.rule("Cnt.c")), 6)

    def mim_capacitance(self, width, length):
        """Model capacitance in F of a cap_cmim of width x length um at the typical corner."""
        return self.mim_area_f_per_um2 * width * length + self.mim_fringe_f_per_um * 2 * (width + length)

    def mim_sigma(self, width, length):
        """Relative sigma of one cap_cmim from the kit's mismatch model."""
        return self.mim_mismatch_um / math.sqrt(width * length)

    def model_path(self, name):
        return self.root / MODELS / name


def rule_key(name):
    # Metal2 to Metal5 and Via2 to Via4 share their rules as Mn and Vn
    head, _, tail = name.partition(".")
    if re.fullmatch(r"M[2-5]", head):
        head = "Mn"
    elif re.fullmatch(r"V[2-4]", head):
        head = "Vn"
    elif head == "MIM":
        head = "Mim"
    return f"{head}_{tail}"


def load_kit(name="ihp-sg13g2", pdk_root=None):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}': this tool knows {', '.join(sorted(KITS))}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / KITS[name]
    if not root.is_dir():
        raise KitError(f"kit {name} not found under PDK_ROOT ({pdk_root})")

    try:
        caps = _read(root / MODELS / "cornerCAP.lib")
        area = _section_param(caps, "cap_typ", "cap_carea")
        model = _read(root / MODELS / "capacitors_mod.lib")
        fringe = _model_param(model, "cmim_core", "CJSW")
    except KitError as error:
        raise KitError(f"kit {name} in {root}: {error}") from None
    mismatch = _read(root / MODELS / "capacitors_mod_mismatch.lib")
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)", mismatch)
    if not found:
        raise KitError(f"kit {name} in {root}: no cap_carea_mm mismatch in capacitors_mod_mismatch.lib")
    # The third agauss argument is the mismatch switch, 1 sigma when on. The model scales the
    # whole capacitor by 1 + (agauss - 1) / sqrt(area in um2).
    sigma_um = float(found.group(1))

    return Kit(
        name=name,
        root=root,
        mim_area_f_per_um2=area,
        mim_fringe_f_per_um=fringe,
        mim_mismatch_um=sigma_um,
        layers=_layers(root / LAYER_PROPERTIES),
        rules=_rules(root / RULE_VALUES),
    )


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"cannot read kit file {path}: {error.strerror}") from None


def _number(text, where):
    # a plain number or a product of numbers, as in 0.9*1.5E-15
    try:
        return math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise KitError(f"cannot read the number '{text}' in {where}") from None


def _section_param(text, section, param):
    found = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not found:
        raise KitError(f"no section {section} in cornerCAP.lib")
    value = re.search(rf"^\.param\s+{param}\s*=\s*(\S+)", found.group(1), re.M | re.I)
    if not value:
        raise KitError(f"no {param} in section {section} of cornerCAP.lib")
    return _number(value.group(1), f"{section}.{param}")


def _model_param(text, model, param):
    found = re.search(rf"^\.model\s+{model}\s+C\s*\((.*?)\)", text, re.M | re.I | re.S)
    if not found:
        raise KitError(f"no model {model} in capacitors_mod.lib")
    value = re.search(rf"\b{param}\s*=\s*([0-9.eE+-]+)", found.group(1).replace("\n+", " "))
    if not value:
        raise KitError(f"no {param} in model {model}")
    return float(value.group(1))


def _layers(path):
    text = _read(path)
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    if "Activ.drawing" not in layers:
        raise KitError(f"no layers read from {path}")
    return layers


def _rules(path):
    try:
        values = json.loads(_read(path))["drc_rules"]
        return {key: float(value) for key, value in values.items()
                if isinstance(value, (int, float)) and not isinstance(value, bool)}
    except (ValueError, KeyError, TypeError, AttributeError):
        raise KitError(f"cannot read rule values from {path}") from None
