import klayout.db as db

from .. import draw
from .base import Kit, Physics, Sweep, Via
from .tools import run_tool

# the kit's own .lib section, without parsing the whole library file
MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
MODEL_SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]

MAGIC_PROC = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8",
              "mim": "sky130_fd_pr__cap_mim_m3_1"}
AREAS = ("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
         "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
         "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0")


class Sky130(Kit):
    # MODELS
    def model_lines(self, process):
        paths = [self.pdk_dir / "libs.tech/combined" / name.format(process=process) for name in MODEL_FILES]
        self.require(paths)
        return [f".param {switch}" for switch in MODEL_SWITCHES] + [f".include {path}" for path in paths]

    def spiceinit_lines(self):
        return ["set ngbehavior=hsa", "set num_threads=1"]

    # LAYOUT
    def generate(self, devices, outdir):
        """Magic's device generators, one batch run."""
        lines = []
        for device in devices:
            proc = MAGIC_PROC[device.kind]
            lines += [
                f"load {device.name} -silent",
                "box 0 0 0 0",
                f"set p [sky130::{proc}_defaults]",
                f"dict set p w {device.w:g}",
                f"dict set p l {device.l:g}",
            ]
            if device.kind == "mim":
                # one plate, whose bottom plate the generator brings up to met4 beside it
                lines += ["dict set p nx 1", "dict set p ny 1"]
            else:
                lines += [f"dict set p nf {device.nf}", "dict set p m 1", "dict set p guard 0", "dict set p topc 1",
                          "dict set p botc 0"]
            lines += [
                f"sky130::{proc}_draw $p",
                f"save {device.name}",
                f"gds write {device.name}.gds",
            ]
        lines.append("quit -noprompt")
        script = outdir / "devices.tcl"
        script.write_text("\n".join(lines) + "\n")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(self.files["magicrc"]), str(script)]
        return run_tool(command, outdir, "magic")

    def join_gates(self, geometry):
        """A metal 1 bar over the generator's gate pads."""
        layout = geometry.cell.layout()
        metal = draw.region(geometry.cell, self, "met1")
        diffusion = draw.region(geometry.cell, self, "diff")
        pads = [draw.box_of(db.Region(p), layout.dbu) for p in metal.not_interacting(diffusion).merged().each()]
        pads = [p for p in pads if p[1] >= geometry.diff[3]]
        if not pads:
            raise ValueError(f"{geometry.cell.name}: no gate contacts above the diffusion")
        bar = (min(p[0] for p in pads), min(p[1] for p in pads), max(p[2] for p in pads), max(p[3] for p in pads))
        return [("met1", bar)], []


def make(root):
    return Sky130(
        name="sky130",
        signoff_name="sky130",
        folder="sky130A",
        root=root,
        layers={
            "nwell": (64, 20),
            "diff": (65, 20),
            "tap": (65, 44),
            "poly": (66, 20),
            "licon": (66, 44),
            "li": (67, 20),
            "mcon": (67, 44),
            "met1": (68, 20),
            "via1": (68, 44),
            "met2": (69, 20),
            "via2": (69, 44),
            "met3": (70, 20),
            "via3": (70, 44),
            "met4": (71, 20),
            "capm": (89, 44),
            "nsdm": (93, 44),
            "psdm": (94, 20),
            "npc": (95, 20),
        },
        labels={
            "li": ((67, 5), (67, 16)),
            "met1": ((68, 5), (68, 16)),
            "met2": ((69, 5), (69, 16)),
            "met3": ((70, 5), (70, 16)),
            "met4": ((71, 5), (71, 16)),
        },
        rules={
            "grid": 0.005,
            "nmos_implant": "nsdm",
            "pmos_implant": "psdm",
            "min_w": 0.42,
            "min_l": 0.15,
            "diff_space": 0.27,
            "tap_diff_space": 0.27,
            "poly_space": 0.21,
            "licon": 0.17,
            "licon_space": 0.17,
            "tap_licon_enclosure": 0.12,
            "li_licon_enclosure": 0.08,
            "mcon": 0.17,
            "mcon_space": 0.19,
            "met1_mcon_enclosure": 0.06,
            "implant_tap_enclosure": 0.125,
            "met1_width": 0.14,
            "met1_space": 0.14,
            "met2_width": 0.14,
            "met2_space": 0.14,
            "met3_width": 0.30,
            "met3_space": 0.30,
            "met4_width": 0.30,
            "met4_space": 0.30,
            # MIM capacitor, capm between met3 and met4 with via3 on the capm to the top plate
            "mim_layer": "capm",
            "mim_bottom": "met3",
            "mim_top": "met4",
            "mim_contact": "via3",      # top plate to its metal, on the MIM
            "mim_via": "via3",          # bottom plate to the top metal, off the MIM
            "mim_min": 2.0,             # the generator's smallest w and l
            "mim_space": 0.84,          # capm.2a
            "mim_bottom_space": 1.34,   # capm to unrelated met3, capm.11 in Magic's rules
            "mim_plate_space": 0.4,     # met3 beside a plate wider than 3 um, m3.3cd
            "mim_top_space": 0.4,       # met4 beside a top plate wider than 3 um, m4.5ab
        },
        vias={
            "via1": Via((68, 44), 0.15, 0.17, "met1", "met2", 0.085, 0.085),
            "via2": Via((69, 44), 0.20, 0.20, "met2", "met3", 0.085, 0.085),
            "via3": Via((70, 44), 0.20, 0.20, "met3", "met4", 0.09, 0.065),
        },
        metals=["met1", "met2", "met3", "met4"],
        nmos_model="sky130_fd_pr__nfet_01v8",
        pmos_model="sky130_fd_pr__pfet_01v8",
        devices={"n": "nfet_01v8", "p": "pfet_01v8"},
        mim="cap_mim_m3_1",
        supply=1.8,
        min_width=0.42,
        physics=Physics(cox=8.3e-15, overlap=0.25e-15, length_offset=0.024, mim=2e-15, mim_grow=0.15),
        sweep=Sweep(
            lengths=(0.15, 0.5, 1.0, 2.0),
            vds=(0.15, 0.25, 0.4, 0.6, 0.9, 1.2),
            vsb=(0.0, 0.6),
            vgs=(0.3, 1.5, 0.025),
            triode_vsb=(0.0, 1.6, 0.2),
            triode_vgs=(0.0, 1.8, 0.1),
        ),
        symbols={"n": "sky130_fd_pr/nfet_01v8.sym", "p": "sky130_fd_pr/pfet_01v8.sym",
                 "cap": "sky130_fd_pr/cap_mim_m3_1.sym"},
        netlist_scale=1.0,
        finger_key="nf",
        isolated_pwell=True,    # deep n-well
        ring={
            "width": 0.41,
            "diffusion": "tap",
            "implant": "psdm",
            "implant_enclosure": 0.125,
            "cuts": [("licon", 0.17, 0.17, 0.12), ("mcon", 0.17, 0.19, 0.12)],
            "metals": ["li", "met1"],
        },
        well_ring={
            "width": 0.41,
            "diffusion": "tap",
            "implant": "nsdm",
            "implant_enclosure": 0.125,
            "well": "nwell",
            "well_enclosure": 0.18,
            "cuts": [("licon", 0.17, 0.17, 0.12), ("mcon", 0.17, 0.19, 0.12)],
            "metals": ["li", "met1"],
        },
        conductors=["poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"],
        mos_line="X{name} {drain} {gate} {source} {body} {model} L={length:g} W={width:g} nf={fingers} m=1",
        mos_properties=("name={name}\nL={length:g}\nW={width:g}\nnf={fingers}\nmult=1\n" + AREAS
                        + "\nmodel={kind}\nspiceprefix=X"),
        mim_properties="name={name} model={kind} W={width:g} L={length:g} MF=1 spiceprefix=X",
        mim_line="X{name} {top} {bottom} sky130_fd_pr__{model} W={width:g} L={length:g} MF=1 m=1",
        probe_device="@m.x{name}.msky130_fd_pr__{device}",
        probe_vectors={"id": "id", "gm": "gm", "gds": "gds", "vth": "vth", "vdsat": "vdsat", "cgg": "cgg",
                       "cgso": "cgso", "cgdo": "cgdo", "cgd": "cgd", "cdb": "capbd"},
        file_names={
            "magicrc": "libs.tech/magic/sky130A.magicrc",
            "xschemrc": "libs.tech/xschem/xschemrc",
            "models": "libs.tech/combined/sky130.lib.spice",
        },
    )
