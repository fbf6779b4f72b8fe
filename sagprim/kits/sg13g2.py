from .base import Kit, Via


def make(root):
    pdk = root / "ihp-sg13g2"
    return Kit(
        name="sg13g2",
        signoff_name="ihp-sg13g2",
        pdk_dir=pdk,
        layers={
            "nwell": (31, 0),
            "diff": (1, 0),
            "tap": (1, 0),
            "poly": (5, 0),
            "cont": (6, 0),
            "met1": (8, 0),
            "via1": (19, 0),
            "met2": (10, 0),
            "via2": (29, 0),
            "met3": (30, 0),
            "met4": (50, 0),
            "met5": (67, 0),
            "topmetal1": (126, 0),
            "topmetal2": (134, 0),
            "psd": (14, 0),
        },
        labels={
            "met1": ((8, 25), (8, 2)),
            "met2": ((10, 25), (10, 2)),
            "met3": ((30, 25), (30, 2)),
        },
        rules={
            "grid": 0.005,
            "min_w": 0.15,
            "min_l": 0.13,
            "fine_w_grid": (0.3, 0.01),    # narrower fingers off this grid get no contacts
            "diff_space": 0.21,
            "tap_diff_space": 0.5,
            "poly_space": 0.18,
            "poly_extension": 0.18,
            "cont": 0.16,
            "cont_space": 0.18,
            "diff_cont_enclosure": 0.07,
            "poly_cont_enclosure": 0.07,
            "poly_cont_diff_space": 0.14,
            "met1_cont_enclosure": 0.05,
            "implant_tap_enclosure": 0.03,
            "met1_width": 0.16,
            "met1_space": 0.18,
            "met2_width": 0.20,
            "met2_space": 0.21,
            "met3_width": 0.20,
            "met3_space": 0.21,
        },
        vias={
            "via1": Via((19, 0), 0.19, 0.22, "met1", "met2", 0.05, 0.05),
            "via2": Via((29, 0), 0.19, 0.22, "met2", "met3", 0.05, 0.05),
        },
        metals=["met1", "met2", "met3"],
        nmos_model="sg13_lv_nmos",
        pmos_model="sg13_lv_pmos",
        files={
            "klayout_path": pdk / "libs.tech" / "klayout",
            "pycells": pdk / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib",
            "xschemrc": pdk / "libs.tech" / "xschem" / "xschemrc",
            "models": pdk / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib",
        },
    )
