import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    fields: str
    kind: str
    limits: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict
    spiceinit: tuple
    passives: dict
    layout: bool
    mismatch: dict = field(default_factory=dict)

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

    def models(self, process, res="typ", cap="typ", mismatch=False):
        """Model cards of one corner, with the sections that the library calls written out as .include lines."""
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


    def mismatch_coefficient(self, generic):
        """Pelgrom coefficient of a device, read from the kit's models: V um for a threshold, a fraction um for R."""
        name = self.mismatch.get(generic)
        if not name:
            raise KitError(f"kit {self.name} names no mismatch parameter for {generic!r}")
        pattern = re.compile(rf"\b{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")
        for path in sorted((self.root / "libs.tech/combined/continuous").glob("*.spice")):
            if found := pattern.search(path.read_text(errors="replace")):
                return float(found[1])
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
    devices={
        "nmos": Device("sky130_fd_pr__nfet_g5v0d10v5", "w={w:g} l={l:g} nf={nf:d}", "mos",
                       {"l": (0.5, 20.0), "finger": (0.42, 100.0)}),
        "pmos": Device("sky130_fd_pr__pfet_g5v0d10v5", "w={w:g} l={l:g} nf={nf:d}", "mos",
                       {"l": (0.5, 20.0), "finger": (0.42, 100.0)}),
        "mim": Device("sky130_fd_pr__cap_mim_m3_1", "w={w:g} l={l:g} m={m:d}", "cap",
                      {"l": (2.0, 30.0), "w": (2.0, 30.0)}),
        "hires": Device("sky130_fd_pr__res_high_po_0p35", "l={l:g}", "res",
                        {"segment": (0.5, 200.0)}),
        "pnp": Device("sky130_fd_pr__pnp_05v5_W3p40L3p40", "", "bjt"),
    },
    spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
    passives={"typ": "typ", "low": "low", "high": "high"},
    layout=True,
    mismatch={"nmos": "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5", "pmos": "sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5",
              "hires": "sw_mm_sky130_fd_pr__res_high_po"},
)

KITS = {kit.name: kit for kit in (SKY130,)}


def get(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}: minhold knows {', '.join(sorted(KITS))}")
    return KITS[name]
