import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

NAME = "sky130"
SIGNOFF_KIT = "sky130"
DBU_UM = 0.001

LAYERS = {
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20), "met2.pin": (69, 16), "met2.label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20), "met3.pin": (70, 16), "met3.label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20), "met4.pin": (71, 16), "met4.label": (71, 5),
    "capm": (89, 44),
    "boundary": (235, 4),
}

LEF_LAYERS = {"met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# roles of the metal stack in the capacitor array
TOP_PLATE = "met4"
BOTTOM_PLATE = "met3"
SHIELD_PLANE = "met3"
BOTTOM_ROUTE = "met2"
COLLECTOR = "met1"
CAPACITOR = "capm"
VIAS = ("via1", "via2", "via3")

CAPACITOR_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# every length below is in database units (1 nm)
RULES = {
    "bottom_plate.space": 1200,
    "met4.wide_space": 400,
    "via1.size": 150,
    "via2.size": 200,
    "via3.size": 200,
}

# shielded top-plate route
ROUTE_WIDTH = 400
SHIELD_GAP = 400
SHIELD_WIDTH = 400
SHIELD_VIA_PITCH = 2000
SHIELD_SPAN = ROUTE_WIDTH + 2 * (SHIELD_GAP + SHIELD_WIDTH)

# capacitor tile
UNIT_SIDE = 8000
PLATE_MARGIN = 500
TOP_INSET = 400
VIA3_PITCH = 1600
STUB_WIDTH = 2000
EXIT_VIA_OFFSET = 150
TIE_VIA_OFFSET = 150

# a route with its shield plane fits between any two bottom plates, 100 nm clear of the plate spacing rule
GAP = SHIELD_SPAN + 2 * (RULES["bottom_plate.space"] + 100)
PITCH = UNIT_SIDE + 2 * PLATE_MARGIN + GAP

# bottom-plate tracks and collectors
TRACK_WIDTH = 340
TRACK_PITCH = 700
TRACK_FIRST = 2700
COLLECTOR_WIDTH = 340
COLLECTOR_PITCH = 700
COLLECTOR_FIRST = 1000
EDGE_MARGIN = 1000
PIN_LENGTH = 400
SIDE_SEPARATION = 4000

def placement_grid(pitch=PITCH):
    horizontal = OneDimGrid(name="tile_x", scope=[0, pitch], elements=[0])
    vertical = OneDimGrid(name="tile_y", scope=[0, pitch], elements=[0])
    return PlacementGrid(name="sky130_tiles", vgrid=horizontal, hgrid=vertical)


def track_grid(pitch=PITCH, count=12):
    return OneDimGrid(name="sky130_met2_tracks", scope=[0, pitch],
                      elements=np.array([TRACK_FIRST + TRACK_PITCH * index for index in range(count)]))


def collector_grid(count):
    span = COLLECTOR_FIRST + COLLECTOR_PITCH * count
    return OneDimGrid(name="sky130_met1_collectors", scope=[0, span],
                      elements=np.array([COLLECTOR_FIRST + COLLECTOR_PITCH * index for index in range(count)]))
