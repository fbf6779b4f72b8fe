import json
from dataclasses import asdict
from pathlib import Path

from .base import Kit, Physics, Sweep, Via
from .tools import run_tool

PCELL_SCRIPT = Path(__file__).with_name("sg13g2_pcells.py")


class Sg13g2(Kit):
    # MODELS
    def model_lines(self, process):
        library = self.pdk_dir / "libs.tech/ngspice/models/cornerMOSlv.lib"
        self.require([library])
        return [f".lib {library} mos_{process}"]

    def spiceinit_lines(self):
        # the kit's own .spiceinit spells the path with $PDK, which may name the other kit
        osdi = self.pdk_dir / "libs.tech/ngspice/osdi/psp103.osdi"
        self.require([osdi])
        return [f"osdi '{osdi}'", "set num_threads=1"]

    # LAYOUT
    def generate(self, devices, outdir):
        """SG13_dev PCells under klayout -zz, one run."""
        spec = outdir / "devices.json"
        spec.write_text(json.dumps({"outdir": str(outdir), "devices": [asdict(d) for d in devices]}, indent=1))
        command = ["klayout", "-zz", "-r", str(PCELL_SCRIPT), "-rd", f"spec={spec}"]

        # The PCell library writes and deletes fixed names (bondpad_code_pre.py and others) in the
        # temporary folder as it loads, so two runs at once sharing /tmp can break each other.
        scratch = outdir / "tmp"
        scratch.mkdir(exist_ok=True)
        env = {"KLAYOUT_PATH": str(self.files["klayout_path"]), "TMPDIR": str(scratch)}
        return run_tool(command, outdir, "klayout", env)

    def join_gates(self, geometry):
        """The PCell has no gate contacts: a poly bar above the diffusion with contacts and metal 1."""
        poly_top = geometry.diff[3] + self.rule("poly_extension")
        left = geometry.fingers[0][0]
        right = geometry.fingers[-1][2]
        cut = self.rule("cont")
        enclosure = self.rule("poly_cont_enclosure")
        metal_enclosure = self.rule("met1_cont_enclosure")
        poly = (left, poly_top - 0.02, right, poly_top + cut + 2 * enclosure)
        metal = (left, poly_top + enclosure - metal_enclosure, right, poly_top + enclosure + cut + metal_enclosure)
        cuts = ("cont", (left, poly_top, right, poly_top + cut + 2 * enclosure), cut, self.rule("cont_space"),
                enclosure)
        return [("met1", metal), ("poly", poly)], [cuts]


def make(root):
    return Sg13g2(
        name="sg13g2",
        signoff_name="ihp-sg13g2",
        folder="ihp-sg13g2",
        root=root,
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
            "via3": (49, 0),
            "met4": (50, 0),
            "via4": (66, 0),
            "met5": (67, 0),
            "mim": (36, 0),
            "vmim": (129, 0),
            "topvia1": (125, 0),
            "topmetal1": (126, 0),
            "topmetal2": (134, 0),
            "psd": (14, 0),
        },
        labels={
            "met1": ((8, 25), (8, 2)),
            "met2": ((10, 25), (10, 2)),
            "met3": ((30, 25), (30, 2)),
            "met5": ((67, 25), (67, 2)),
            "topmetal1": ((126, 25), (126, 2)),
        },
        rules={
            "grid": 0.005,
            "pmos_implant": "psd",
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
            "met4_width": 0.20,
            "met4_space": 0.21,
            "met5_width": 0.20,
            "met5_space": 0.21,
            "topmetal1_width": 1.64,
            "topmetal1_space": 1.64,
            # MIM capacitor, MIM between Metal5 and TopMetal1 with Vmim on the MIM to the top plate
            "mim_layer": "mim",
            "mim_bottom": "met5",
            "mim_top": "topmetal1",
            "mim_contact": "vmim",      # top plate to its metal, on the MIM
            "mim_via": "topvia1",       # bottom plate to the top metal, off the MIM
            "mim_min": 1.145,           # MIM.a 1.14 um, and MIM.f 1.3 um2 for a square on the 5 nm grid
            "mim_space": 0.6,           # MIM.b
            "mim_plate_space": 0.6,     # Metal5 beside a plate over 10 um wide and long, M5.f
            "mim_top_space": 0.6,       # TopMetal1 to MIM, MIM.e
        },
        vias={
            "via1": Via((19, 0), 0.19, 0.22, "met1", "met2", 0.05, 0.05),
            "via2": Via((29, 0), 0.19, 0.22, "met2", "met3", 0.05, 0.05),
            "via3": Via((49, 0), 0.19, 0.22, "met3", "met4", 0.05, 0.05),
            "via4": Via((66, 0), 0.19, 0.22, "met4", "met5", 0.05, 0.05),
            "topvia1": Via((125, 0), 0.42, 0.42, "met5", "topmetal1", 0.10, 0.42),
        },
        metals=["met1", "met2", "met3", "met4", "met5", "topmetal1"],
        nmos_model="sg13_lv_nmos",
        pmos_model="sg13_lv_pmos",
        devices={"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"},
        mim="cap_cmim",
        supply=1.2,
        min_width=0.3,
        physics=Physics(cox=9.9e-15, overlap=0.64e-15, length_offset=0.059, mim=1.5e-15, mim_edge=40e-18),
        sweep=Sweep(
            lengths=(0.13, 0.5, 1.0, 2.0),
            vds=(0.1, 0.2, 0.3, 0.45, 0.6, 0.9),
            vsb=(0.0, 0.4),
            vgs=(0.05, 0.85, 0.02),
            triode_vsb=(0.0, 1.0, 0.1),
            triode_vgs=(0.0, 1.2, 0.05),
        ),
        symbols={"n": "sg13g2_pr/sg13_lv_nmos.sym", "p": "sg13g2_pr/sg13_lv_pmos.sym",
                 "cap": "sg13g2_pr/cap_cmim.sym"},
        netlist_scale=1e6,      # the symbols write metres
        finger_key="ng",
        isolated_pwell=False,
        ring={
            "width": 0.36,
            "diffusion": "tap",
            "implant": "psd",
            "implant_enclosure": 0.1,
            "cuts": [("cont", 0.16, 0.18, 0.10)],
            "metals": ["met1"],
        },
        well_ring={
            "width": 0.36,
            "diffusion": "tap",
            "implant": None,        # N+ where pSD is absent
            "implant_enclosure": 0.0,
            "well": "nwell",
            "well_enclosure": 0.24,
            "cuts": [("cont", 0.16, 0.18, 0.10)],
            "metals": ["met1"],
        },
        conductors=["poly", "cont", "met1", "via1", "met2", "via2", "met3"],
        mos_line="X{name} {drain} {gate} {source} {body} {model} w={width:g}u l={length:g}u ng={fingers} m=1",
        mos_properties="name={name}\nl={length:g}u\nw={width:g}u\nng={fingers}\nm=1\nmodel={kind}\nspiceprefix=X",
        mim_properties="name={name}\nmodel={kind}\nw={width:g}u\nl={length:g}u\nm=1\nspiceprefix=X",
        mim_line="X{name} {top} {bottom} {model} w={width:g}u l={length:g}u m=1",
        probe_device="@n.x{name}.n{device}",
        probe_vectors={"id": "ids", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdss", "cgg": "cgg",
                       "cgso": "cgsol", "cgdo": "cgdol", "cgd": "cgd", "cdb": "cjd"},
        own_checks=("ihp_rules",),
        file_names={
            "klayout_path": "libs.tech/klayout",
            "pycells": "libs.tech/klayout/python/sg13g2_pycell_lib",
            "xschemrc": "libs.tech/xschem/xschemrc",
            "models": "libs.tech/ngspice/models/cornerMOSlv.lib",
        },
    )
