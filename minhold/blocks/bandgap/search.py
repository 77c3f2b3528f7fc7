from ... import devices, sizing
from . import equations

NAME = "bandgap"

BENCHES = ("dc", "tempco", "line", "startup", "supply")
# the bandgap's benches have no run at the crossings yet
CROSSINGS = ()

TITLE = "Bandgap reference"
SUMMARY = ("The bandgap is a current-mode reference of the Banba type. Two PNP sides at an emitter ratio of N, an "
           "op-amp that holds their nodes equal and equal resistors R2 to vss make a branch current of a PTAT and a "
           "CTAT part, which a PMOS mirror copies into R3 for vref and into the ibias branch.")
PORTS = (("vdd", "supply", "3.0 V to 3.6 V"), ("vss", "ground", "substrate, and the collector of every PNP"),
         ("vref", "output", "reference voltage, R3 times the core current"),
         ("ibias", "output", "a copy of the core current, sourced into a diode-connected NMOS"))

POINT_NOTES = ("point: what the bandgap's equations give for these sizes at the sign-off corners (tt, ss_hot and",
               "ff_cold, each at its own temperature), the coefficients at tt from -40 C to 125 C, the mismatch",
               "terms of vref's sigma over mean at tt, and the start-up's release as a share of Q1's current at ss,",
               "-40 C")


def detector_load(kit):
    """The detector's MN5, whose size the benches' load of ibias takes."""
    return dict(sizing.load(sizing.path_of("detector", kit.name), "detector")["devices"]["MN5"])


def equations_point(kit):
    """The sizing and its predicted figures, from the kit's fits."""
    return equations.design(kit, devices.load_fits(kit.name), devices.load_resistors(kit.name),
                            devices.load_pnp(kit.name), detector_load(kit))


def origin(data):
    """How the sizing was made, for the datasheet."""
    return ("Its sizing comes from the bandgap's equations with the fitted PNP, resistor and transistor figures of "
            f"the kit, written by `{data['command']}`.")
