# ----------------------------------------------------------------------
# kit.py  Process kit paths and corner names
# ----------------------------------------------------------------------

import os
from pathlib import Path


class KitError(Exception):
    pass


# kits known to coxtalk
KITS = {
    "sky130hd": {
        "pdk":       "sky130A",
        "library":   "sky130_fd_sc_hd",
        "models":    "libs.tech/combined/sky130.lib.spice",
        "magicrc":   "libs.tech/magic/sky130A.magicrc",
        "magictech": "libs.tech/magic/sky130A.tech",
        "techlef":   "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
        "rc_models": "libs.tech/ngspice/r+c",
    },
}

# res and cap select the wire RC corner
CORNERS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.80, "temp": 25.0,  "res": "typical", "cap": "typical"},
    "ss_100C_1v60": {"process": "ss", "vdd": 1.60, "temp": 100.0, "res": "high",    "cap": "high"},
    "ff_n40C_1v95": {"process": "ff", "vdd": 1.95, "temp": -40.0, "res": "low",     "cap": "low"},
}


class Kit:
    def __init__(self, name="sky130hd", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}' (known: {', '.join(sorted(KITS))})")
        self.name = name
        self.facts = KITS[name]
        root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
        self.pdk = Path(root) / self.facts["pdk"]
        if not self.pdk.is_dir():
            raise KitError(f"kit '{name}': {self.pdk} not found (PDK_ROOT={root})")
        self.library = self.facts["library"]
        self.ref = self.pdk / "libs.ref" / self.library

    def cell_name(self, cell):
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"

    def existing(self, path, what):
        if not path.is_file():
            raise KitError(f"kit '{self.name}': {what} not found at {path}")
        return path

    @property
    def gds(self):
        return self.existing(self.ref / "gds" / f"{self.library}.gds", "cell GDS")

    @property
    def spice(self):
        return self.existing(self.ref / "spice" / f"{self.library}.spice", "cell SPICE")

    @property
    def lef(self):
        return self.existing(self.ref / "lef" / f"{self.library}.lef", "cell LEF")

    @property
    def models(self):
        return self.existing(self.pdk / self.facts["models"], "device models")

    @property
    def magicrc(self):
        return self.existing(self.pdk / self.facts["magicrc"], "Magic start-up file")

    @property
    def magic_tech(self):
        return self.existing(self.pdk / self.facts["magictech"], "Magic technology file")

    @property
    def techlef(self):
        return self.existing(self.pdk / self.facts["techlef"], "technology LEF")

    def rc_models(self, res, cap):
        """ngspice parameter file of one wire RC corner, such as res_high__cap_high."""
        return self.existing(self.pdk / self.facts["rc_models"] / f"res_{res}__cap_{cap}.spice",
                             f"wire models of res {res}, cap {cap}")

    def liberty(self, corner):
        if corner not in CORNERS:
            raise KitError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
        return self.existing(self.ref / "lib" / f"{self.library}__{corner}.lib",
                             f"Liberty of corner {corner}")
