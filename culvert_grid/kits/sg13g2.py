from culvert_grid.kits import make

# TopMetal1 lines and spaces are 1.64 um wide at least, which sets the channel between bottom plates
TOP_METAL = 1640
SHIELD_SPAN = 5 * TOP_METAL
PLATE_SPACE = 1490
CLEARANCE = 150
PLATE_MARGIN = 1200

KIT = make(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    dbu_um=0.001,
    layers={
        "Activ": (1, 0), "GatPoly": (5, 0), "GatPoly.pin": (5, 2), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
        "NWell": (31, 0), "NWell.pin": (31, 2), "nBuLay": (32, 0), "Substrate": (40, 0), "HeatTrans": (51, 0),
        "TEXT": (63, 0),
        "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
        "Via1": (19, 0),
        "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.label": (10, 25),
        "Via2": (29, 0),
        "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.label": (30, 25),
        "Via3": (49, 0),
        "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.label": (50, 25),
        "Via4": (66, 0),
        "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.label": (67, 25),
        "MIM": (36, 0), "Vmim": (129, 0),
        "TopVia1": (125, 0),
        "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.label": (126, 25),
        "TopMetal2": (134, 0),
        "boundary": (189, 4),
    },
    lef_layers={"Metal1": "Metal1", "Metal2": "Metal2", "Metal3": "Metal3", "Metal4": "Metal4", "Metal5": "Metal5",
                "TopMetal1": "TopMetal1"},

    top_plate="TopMetal1",
    bottom_plate="Metal5",
    shield_plane="Metal5",
    bottom_route="Metal4",
    collector="Metal3",
    capacitor="MIM",
    vias=("Via3", "Via4", "TopVia1"),
    capacitor_via="Vmim",
    boundary="boundary",
    capacitor_model="cap_cmim",
    spice_unit="u",
    capacitor_pcell="cmim",

    via_size={"Via1": 190, "Via2": 190, "Via3": 190, "Via4": 190, "TopVia1": 420, "Vmim": 420},
    # TopMetal1 must enclose TopVia1 by 0.42 um, the widest enclosure of the stack
    via_enclosure=420,
    plate_space=PLATE_SPACE,
    top_plate_wide_space=TOP_METAL,
    clearance=CLEARANCE,

    # the unit side comes from the unit sizing study; below 5 um the node A tie of an attenuation unit finds no
    # room below the fence on its gap
    unit_side=10000,
    unit_side_min=5000,
    # twice the 0.6 um that Metal5 must enclose the MIM by, so that the node A tie's tab beside the plate stays
    # a Metal5 space clear of the fence plane on the gap
    plate_margin=PLATE_MARGIN,
    top_inset=400,
    top_via_pitch=1260,
    top_via_margin=440,
    stub_width=2000,
    exit_via_offset=150,
    tie_via_offset=150,
    tie_via_pitch=1260,
    tie_strap_half=2200,
    tie_strap_overlap=420,
    # the tie to a node A neighbour runs low along the plate's edge, a TopMetal1 space clear of the fence there
    tie_strap_offset=-300,
    fence_overhang=400,

    route_width=TOP_METAL,
    shield_gap=TOP_METAL,
    shield_width=TOP_METAL,
    shield_via_pitch=2100,
    shield_via_margin=450,

    track_width=300,
    track_pitch=600,
    track_first=(SHIELD_SPAN + 2 * (PLATE_SPACE + CLEARANCE)) // 2 + 400,
    track_count=14,
    collector_width=300,
    collector_pitch=600,
    collector_first=1000,
    edge_margin=1000,
    pin_length=1000,
    side_separation=4000,

    # the node A tie's bottom-plate tab reaches 1.42 um beyond the plate, over the row's tracks
    underpass_margin=1600,
    underpass_space=300,
    # The kit's deck misses a wide-line space where both facing lines are wide, because the wide part of one
    # shields the other's edge in its check, so the project measures these rules itself.
    wide_spaces=(
        (("Metal1",), 300, 220, 1000),
        (("Metal2", "Metal3", "Metal4", "Metal5"), 390, 240, 1000),
        (("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10000, 600, 10000),
        (("TopMetal2",), 5000, 5000, 50000),
    ),

    devices="pcells",
    tie_stack=("Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"),
    tap_implant="pSD",
    device_layers={"diff": "Activ", "poly": "GatPoly", "cont": "Cont", "nwell": "NWell", "psd": "pSD", "nsd": "nSD"},
    device_rules={"gate_length": 130, "contact": 160, "contact_pitch": 360, "tap_enclosure": 120,
                  "implant_enclosure": 100, "metal_enclosure_end": 50, "via_metal_enclosure": 100,
                  # the PCells draw no contacts in a finger whose width is no multiple of this
                  "finger_grid": 10,
                  "grid": 5, "contact_to_diff": 140, "gate_bar_enclosure": 70, "metal_space": 180,
                  # the first metal's minimum area, in nm2
                  "metal_area": 90000,
                  "tap_space": 300, "substrate_tap_width": 300,
                  # the ntap1 draws nBuLay 0.24 um beyond its diffusion, and nBuLay must be 1 um wide
                  "well_tap_width": 1000,
                  # a switch's source columns join on first metal strips this much wider than a contact each side
                  "metal_enclosure": 20, "metal_length": 420},
    nfet_model="sg13_lv_nmos",
    pfet_model="sg13_lv_pmos",
    guard_ring_inset=400,
    # one-row logic cells: tap PCells under both rails, gate contacts on two levels of the band between the rows
    logic_rules={
        # the ntap1 draws nBuLay 0.24 um beyond its diffusion all round, so a 0.52 um rail gives NBL.a's 1 um
        "rail_tap": 520,
        # pSD keeps 0.3 um from an n-channel gate (pSD.j) beyond the 0.03 um that the substrate tap's pSD reaches
        # past the rail; the p row's pSD encloses its gates by 0.3 um (pSD.i) and keeps 0.03 um off the well tap
        "tap_to_diff": 330,
        "gate_band": 1140,
        # a pad this side gives the first metal and the poly their minimum area of 0.09 um2
        "pad": 300,
        "pad_offset": 180,
        "pad_enclosure": 70,
        "poly_space": 180,
        # a Metal2 line and space, so that straight risers from neighbouring pins keep apart
        "pin_space": 410,
        # half the diffusion space, so that abutting cells' diffusions keep theirs
        "side_margin": 110,
    },
    # bottom-plate switch cells: unit switch widths from the settling budget, the n unit 0.42 um as on SKY130
    switch_rules={"device_metal": "Metal1", "riser_metal": "Metal2", "device_via": "Via1", "track_via": "Via2",
                  # the logic cells' pins hold a via already, so the channel's landings are the least the vias need
                  "landing_side": 5, "landing_end": 50, "pin_landing": False, "ground_riser": "left",
                  # a ptap1 shorter than this falls below the least pSD area
                  "tap_length_min": 1000,
                  # the gate pin's via sits a little right of the first gate, for the bar's endcap beside it
                  "gate_pin_offset": 15,
                  # the drain strap sits a little above the middle of the n diffusion, clear of the gate pin below
                  "strap_lift": 40,
                  "logic_n": 500, "logic_p": 1000, "unit_n": 420, "unit_p": 1000, "track_layer": "Metal3",
                  "track_pitch": 600, "track_width": 300, "riser_width": 200, "channel_gap": 800, "switch_left": 1000,
                  "switch_space": 800, "source_bar_gap": 300, "source_bar": 300, "reference_gap": 600},
    # the whole block: bands of Metal3 tracks between rows of switch cells, reached by Metal4 risers; the node
    # routes come down on TopMetal1 in their shields, and the collectors on Metal2 under the bands
    block_rules={"band_layer": "Metal3", "riser_layer": "Metal4", "band_via": "Via2", "riser_via": "Via3",
                 "lane_layer": "Metal2", "node_drop": ("TopMetal1", "TopVia1", "Metal5", "Via4", "Metal4", "Via3", "Metal3"),
                 "track_pitch": 600, "track_width": 300, "riser_width": 300, "riser_space": 300,
                 "band_margin": 600, "row_space": 1200, "cell_space": 1400, "lane_space": 800, "axis_space": 1000,
                 "ring_space": 1000, "array_space": 1000, "grid": 10, "lane_landing": (300, 400), "track_end": 50, "landing": 500},
)
