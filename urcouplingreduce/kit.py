"""Where a process kit's files are.  Only kits installed on this machine are known;
anything else is an error, never a fallback."""
import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str                 # value ngspice's .spiceinit needs in $PDK
    root: Path               # $PDK_ROOT/<pdk>
    liberty: Path            # typical corner, the one the tables and header come from
    cells_spice: Path
    tech_lef: Path
    cells_lef: Path
    spiceinit: Path
    corner_lib: str          # file on the .spiceinit sourcepath
    corner: str              # section of corner_lib
    itf: Path                # layer stack, typical RC corner
    rcx_rules: Path          # OpenRCX pattern rules (independent extractor)

    def check(self):
        for f in (self.liberty, self.cells_spice, self.tech_lef, self.cells_lef,
                  self.spiceinit, self.itf, self.rcx_rules):
            if not f.is_file():
                raise KitError(f"kit {self.name}: missing file {f}")
        return self


def _sg13g2():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    cells = root / "libs.ref" / "sg13g2_stdcell"
    flow = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    return Kit(
        name="sg13g2", pdk="ihp-sg13g2", root=root,
        liberty=cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
        cells_spice=cells / "spice" / "sg13g2_stdcell.spice",
        tech_lef=cells / "lef" / "sg13g2_tech.lef",
        cells_lef=cells / "lef" / "sg13g2_stdcell.lef",
        spiceinit=root / "libs.tech" / "ngspice" / ".spiceinit",
        corner_lib="cornerMOSlv.lib", corner="mos_tt",
        itf=root / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf",
        rcx_rules=flow / "platforms" / "ihp-sg13g2" / "rcx_patterns.rules",
    )


KITS = {"sg13g2": _sg13g2}


def kit(name="sg13g2"):
    try:
        make = KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(sorted(KITS))}") from None
    return make().check()
