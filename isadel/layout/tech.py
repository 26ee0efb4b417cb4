"""SKY130 layers, rules and grids"""

from pathlib import Path

import yaml

TECH_DIR = Path(__file__).resolve().parents[2] / "tech" / "sky130"
LIBNAME = "isadel_sky130"

# GDS layer and datatype of each laygo2 layer name and purpose
LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon", "drawing"): (66, 44),
    ("npc", "drawing"): (95, 20),
    ("li1", "drawing"): (67, 20),
    ("li1", "label"): (67, 5),
    ("li1", "pin"): (67, 16),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "label"): (68, 5),
    ("met1", "pin"): (68, 16),
    ("via1", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "label"): (69, 5),
    ("met2", "pin"): (69, 16),
    ("via2", "drawing"): (69, 44),
    ("met3", "drawing"): (70, 20),
    ("met3", "label"): (70, 5),
    ("met3", "pin"): (70, 16),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("lvtn", "drawing"): (125, 44),
    ("boundary", "drawing"): (235, 4),
}

# Grid, in nm; tracks sit at the middle of each column
PITCH = 460
HALF = PITCH // 2
GRID = 5

# Contacts and their enclosures, in nm
LICON = 170
LICON_SPACE = 170
LICON_GATE = 55
DIFF_LICON_END = 60
LI_LICON_END = 80
MCON = 170
MCON_SPACE = 190
MET1_MCON_END = 60
POLY_LICON = 80
NPC_LICON = 100
GATE_SHIFT = 10

# Devices, in nm
ENDCAP = 130
SD_EXTRA = 145
IMPLANT_DIFF = 125
LVTN_GATE = 180
NWELL_DIFF = 180
STRIPE_WIDTH = 260
MET2_WIDTH = 280
MET2_END = 190
MET3_WIDTH = 330
MET3_END = 200
PIN_END = 160

# Row structure from the rail edge, in nm
TAP_HEIGHT = 330

# Keep the rail cuts 180 nm from the edge, so that two rails meeting back to back keep the
# licon, mcon and li1 spacings
RAIL_CUT = 180
RAIL_HEIGHT = 410
IMPLANT_SPLIT = 540
DIFF_START = 740
BAR_GAP = 250
BAR_HEIGHT = 330


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(um):
    return snap(um * 1000.0)


def column(index):
    return HALF + PITCH * index


def index_of(x):
    return (x - HALF) // PITCH


def up_to_pitch(value):
    return -(-value // PITCH) * PITCH


def gds_layer(name, purpose="drawing"):
    return LAYERS[(name, purpose)]


def load_tech():
    """Templates and grids of tech/sky130 as laygo2 libraries"""
    import laygo2
    import laygo2.interface.yaml as laygo2_yaml
    from laygo2.object.technology import BaseTechnology

    templates = laygo2_yaml.import_template(str(TECH_DIR / "templates.yaml"))
    params = yaml.safe_load((TECH_DIR / "grids.yaml").read_text())

    # Build grids on the via templates without reloading the templates
    class Technology(BaseTechnology):
        def load_tech_templates(self, libname=None):
            self.tech_templates = templates
            return templates

    params["templates"] = {LIBNAME: {}}
    technology = Technology(params, libname=LIBNAME)
    return templates, technology.tech_grids, laygo2
