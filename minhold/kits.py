import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """A kit device: its model, its instance fields with the sizing's values in um, and its size limits; a resistor
    has its drawn width (um), a capacitor its density (F/um^2) and a PMOS its gate oxide's capacitance (F/um^2)."""

    model: str
    fields: str
    kind: str
    limits: dict = field(default_factory=dict)
    width: float = None
    density: float = None


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict
    options: tuple
    passives: dict
    layout: bool
    mismatch: dict = field(default_factory=dict)
    osdi: tuple = ()
    # the kit's word in file names: designs/BLOCK/STEM.toml, signoff/BLOCK_STEM.toml, build/netlist/STEM
    stem: str = ""
    # a transistor's model instance inside the kit's subcircuit, and its drain current's name there
    instance: str = "@m.{path}.m{model}"
    drain: str = "id"
    # the kit's Magic rc file under $PDK_ROOT, empty where minhold draws no layout
    magicrc: str = ""

    @property
    def root(self):
        if "PDK_ROOT" not in os.environ:
            raise KitError(f"kit {self.name}: PDK_ROOT is not set")
        return Path(os.environ["PDK_ROOT"], self.pdk)

    def device(self, generic):
        try:
            return self.devices[generic]
        except KeyError:
            raise KitError(f"kit {self.name} has no device {generic!r}") from None

    def current(self, generic, path):
        """ngspice's vector of the drain current of a kit transistor at instance path (such as x1.xmp1)."""
        return self.instance.format(path=path, model=self.device(generic).model) + f"[{self.drain}]"

    def passive(self, name):
        """The kit's name of a passive corner, given as typ, low or high or in the kit's own words."""
        if name in self.passives:
            return self.passives[name]
        if name in self.passives.values():
            return name
        raise KitError(f"kit {self.name} has no passive corner {name!r}: only {', '.join(self.passives)}")

    def models(self, process, res="typ", cap="typ", mismatch=False):
        """Model cards of one corner, as .include or .lib lines."""
        res, cap = self.passive(res), self.passive(cap)
        if self.name == "ihp-sg13g2":
            return self._corner_libraries(process, res, cap, mismatch)
        if self.name != "sky130":
            raise KitError(f"kit {self.name}: model loading is not written yet")
        library = self.root / "libs.tech/combined/sky130.lib.spice"
        if not library.exists():
            raise KitError(f"kit {self.name}: {library} is missing")
        section = process + ("_mm" if mismatch else "")
        text = "\n".join(_section(library, section))
        if res != "typ":
            # the kit pairs passive corners with typical devices only, so the passive files are swapped in
            text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        return text.split("\n")

    def _corner_libraries(self, process, res, cap, mismatch):
        # the kit's corner files, each called with the section of its part of the corner
        folder = self.root / "libs.tech/ngspice/models"
        end = "_mismatch" if mismatch else ""
        sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                    "CAP": f"cap_{cap}{end}", "HBT": f"hbt_typ{end}",
                    "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
        lines = []
        for part, section in sections.items():
            path = folder / f"corner{part}.lib"
            if not path.exists():
                raise KitError(f"kit {self.name}: {path} is missing")
            if not re.search(rf"^\.lib {section}\s*$", path.read_text(errors="replace"), re.I | re.M):
                raise KitError(f"{path} has no section {section}")
            lines.append(f".lib {path} {section}")
        return lines

    @property
    def spiceinit(self):
        """ngspice start-up lines of the kit: its options and the OSDI modules of its models."""
        lines = list(self.options)
        for name in self.osdi:
            path = self.root / "libs.tech/ngspice/osdi" / name
            if not path.exists():
                raise KitError(f"kit {self.name}: {path} is missing")
            lines.append(f"osdi {path}")
        return tuple(lines)

    def mismatch_coefficient(self, generic):
        """Pelgrom coefficient of a device, read from the kit's models: V um for a threshold, a fraction um for R."""
        if generic not in self.mismatch:
            raise KitError(f"kit {self.name} names no mismatch parameter for {generic!r}")
        files, cell, name, scale = self.mismatch[generic]
        pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
        for path in sorted(self.root.glob(files)):
            text = path.read_text(errors="replace")
            if cell:
                # the same name serves several subcircuits, so only the named one is read
                found = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.S | re.M | re.I)
                text = found[1] if found else ""
            if found := pattern.search(text):
                return float(found[1]) * scale
        raise KitError(f"kit {self.name}: no value of {name} in its models")


def _section(path, name):
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise KitError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    stem="sky130",
    devices={
        "nmos": Device("sky130_fd_pr__nfet_g5v0d10v5", "w={w:g} l={l:g} nf={nf:d}", "mos",
                       {"l": (0.5, 20.0), "finger": (0.42, 100.0)}),
        # 3.9 epsilon0 over the card's toxe of 11.75 nm
        "pmos": Device("sky130_fd_pr__pfet_g5v0d10v5", "w={w:g} l={l:g} nf={nf:d}", "mos",
                       {"l": (0.5, 20.0), "finger": (0.42, 100.0)}, density=2.939e-15),
        "mim": Device("sky130_fd_pr__cap_mim_m3_1", "w={w:g} l={l:g} m={m:d}", "cap",
                      {"l": (2.0, 30.0), "w": (2.0, 30.0)}, density=2e-15),
        "hires": Device("sky130_fd_pr__res_high_po_0p35", "l={l:g}", "res",
                        {"segment": (0.5, 200.0)}, width=0.35),
        "pnp": Device("sky130_fd_pr__pnp_05v5_W3p40L3p40", "", "bjt", {"count": (1, 64)}),
    },
    options=("set ngbehavior=hsa", "set ng_nomodcheck"),
    passives={"typ": "typ", "low": "low", "high": "high"},
    layout=True,
    magicrc="sky130A/libs.tech/magic/sky130A.magicrc",
    mismatch={generic: ("libs.tech/combined/continuous/*.spice", None, name, 1.0) for generic, name in (
        ("nmos", "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"), ("pmos", "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5"),
        ("hires", "sw_mm_sky130_fd_pr__res_high_po"))},
)

SG13G2 = Kit(
    name="ihp-sg13g2",
    pdk="ihp-sg13g2",
    stem="sg13g2",
    instance="@n.{path}.n{model}",
    drain="ids",
    devices={
        # the bounds of the kit's own device generators (sg13g2_tech.json)
        "nmos": Device("sg13_hv_nmos", "w={w:g}u l={l:g}u ng={nf:d}", "mos",
                       {"l": (0.45, 10.0), "finger": (0.3, 10.0)}),
        # 3.9 epsilon0 over the card's toxo of 6.945 nm
        "pmos": Device("sg13_hv_pmos", "w={w:g}u l={l:g}u ng={nf:d}", "mos",
                       {"l": (0.4, 10.0), "finger": (0.3, 10.0)}, density=4.972e-15),
        "mim": Device("cap_cmim", "w={w:g}u l={l:g}u m={m:d}", "cap",
                      {"l": (1.14, 30.0), "w": (1.14, 30.0)}, density=1.5e-15),
        "hires": Device("rhigh", "w=0.5u l={l:g}u", "res", {"segment": (0.96, 200.0)}, width=0.5),
        "pnp": Device("pnpMPA", "", "bjt", {"count": (1, 64)}),
    },
    options=("set ng_nomodcheck",),
    osdi=("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"),
    passives={"typ": "typ", "low": "bcs", "high": "wcs"},
    layout=False,
    # the threshold's is V over the root of the area in um^2, the resistor's a percentage over it
    mismatch={"nmos": ("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib", None, "sg13g2_hv_nmos_delvto_mm", 1.0),
              "pmos": ("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib", None, "sg13g2_hv_pmos_delvto_mm", 1.0),
              "hires": ("libs.tech/ngspice/models/resistors_mod_mismatch.lib", "rhigh", "smm_rsh", 0.01)},
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def within(name, generic, length):
    """A length of the design rules, cut to the longest that the kit's device allows."""
    return min(length, get(name).device(generic).limits["l"][1])


def stem(name):
    """The word for a kit in the project's file names."""
    return get(name).stem


def named(word):
    """The kit whose file names carry word, or None."""
    return next((kit for kit in KITS.values() if kit.stem == word), None)


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: minhold knows {', '.join(sorted(KITS))}")
    return KITS[name]
